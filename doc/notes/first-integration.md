# First integration at tt

The first run of the whole core (schematic, tt, trim 16 with no search, codes held one period
each) gave these duties, measured at vhv/2 from 1 ns after each onset tap:

| code | duty (%) | ideal (%) |
| --- | --- | --- |
| 64 | 13.339 | 12.500 |
| 128 | 25.446 | 25.000 |
| 255 | 49.371 | 49.805 |
| 256 | 50.607 | 50.000 |
| 300 | 59.061 | 58.594 |
| 448 | 87.013 | 87.500 |
| 511 | 99.045 | 99.805 |

The threshold sat at 0.385 V, the onset tap came 9.7 ns after the clock edge and the code 511
crossing 14.8 ns after it, so D(0) − t_onset is about 5 ns. The run was a development deck outside
the repository. The benches of the repository, with their trim search, have not yet been run on
this core.
