* driven codes: a run that ends past the last driven code must print an error

.param vdd=1.8 period=500n first_edge=50n code_all=0
.include $ROOT/benches/code_sources.spice
.csparam period={period} first_edge={first_edge}

.control
set num_threads=1
let tstop = first_edge + 39.5 * period
.endc

.include $ROOT/benches/driven_codes.inc

* a short run, so that the deck is not empty in batch mode
.control
tran 1n 10n
echo "checked tstop $&tstop"
.endc

.end
