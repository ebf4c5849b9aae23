* ramp_source: resistor-fed bias, trimmed ramp current, reference current and comparator bias
.subckt ramp_source iramp iref ionset ramp_rst trim0 trim1 trim2 trim3 trim4 ibias ibias_onset vdd vss

* bias reference
* about 1.16 Mohm for 1 uA with the diode at 0.64 V
XR1 vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=1186
* 0.5 uA per W=1 L=2 finger
XMnd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* nmos mirror: pmos diode 4 uA in four copies of XMnd, cascode bias 0.5 uA, comparator bias 5 uA
* Their mismatch moves every pmos output together, so it leaves the current ratio alone.
XMnp1 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMnp2 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMnp3 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMnp4 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMnc pcasc nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnb ibias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48
* onset comparator bias 5 uA
XMnbo ibias_onset nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48

* cascode bias
* long and narrow, so about 0.3 V is left across the unit sources under the cascodes
XMpc pcasc pcasc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit source W=1 L=8 at 0.1 uA, gm/Id about 11 at tt
* Vth mismatch is the kit's only mismatch term for these devices (5.9 mV um), so the 80 um2
* of the reference branch is sized for a ratio sigma under 1%. Every unit hangs from pbias.

* pmos diode, forty units
* Four copies of the reference branch at the same current a unit, so pbias sits where a
* ten-unit diode put it. The gain in gm lets pbias (about 1250 um2 of gate) settle in 0.15 us
* rather than 0.5 us at ss_cold. The kit's corner shift of Vth depends on the drawn W, and
* one W=40 device moved every output by 3% at ss_cold, so the copies are drawn separately.
XMpd1 sd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48
XMpd2 sd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48
XMpd3 sd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48
XMpd4 sd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48
XMpdc1 pbias pcasc sd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpdc2 pbias pcasc sd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpdc3 pbias pcasc sd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpdc4 pbias pcasc sd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference current, ten units
XMpr sr pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48
XMprc iref pcasc sr vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* onset replica current, a copy of I_ref
XMpo so pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48
XMpoc ionset pcasc so vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ramp current, 64 units plus trim
XMpb sb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=8 nf=64 ad=9.28 as=9.57 pd=82.56 ps=85.14
XMpt0 st0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpt1 st1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMpt2 st2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XMpt3 st3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XMpt4 st4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22

* trim steering
* An unused trim unit is steered into a dump cascode, not switched off. A unit that stops
* conducting drops out of saturation and its channel charge kicks the shared gate, which
* would upset I_ref for about a period after every trim change of the search.
XMps0 sb trim_n0 st0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMps1 sb trim_n1 st1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMps2 sb trim_n2 st2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMps3 sb trim_n3 st3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMps4 sb trim_n4 st4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpx0 sx trim0 st0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpx1 sx trim1 st1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpx2 sx trim2 st2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpx3 sx trim3 st3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpx4 sx trim4 st4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* dump cascode, so the parked units see the same drain voltage as the used ones
XMpxc vss pcasc sx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one small cascode keeps the drain capacitance seen by the ramp low
XMpbc isum pcasc sb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* steering
* the dump switch holds isum at vss, the level the ramp starts from, so the release moves no charge
XMns iramp ramp_rst_n isum vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMps iramp ramp_rst isum vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMnx vss ramp_rst isum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamp
* holds isum near 1.25 V when no reset comes, so the ramp sources stay saturated. Letting them
* fall out kicks the shared gate by several mV, and I_ref with it, for about 100 ns.
XMpcl vss pcasc isum vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* pbias comes up with vdd, and the diode alone needs a few us to pull it down. XMkick sinks
* about 20 uA at ss_cold while the sense copy carries less than XMsense_n, that is below 35 to
* 45% of its working current at the sign-off corners. In operation sense sits at vdd and kick
* at vss.
* L=2 rather than 8, so that the channel charge it draws from sense as pbias falls is small
XMsense_p sense pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long and narrow for a sink of about 0.2 uA at tt
XMsense_n sense nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_sense sense vss vss vdd vdd kick sky130_fd_sc_hd__inv_1
* pulls pbias from vdd in about 0.1 us, slow enough that the sense catches up near the working level
XMkick pbias kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* control inverters
Xinv_rst ramp_rst vss vss vdd vdd ramp_rst_n sky130_fd_sc_hd__inv_1
Xinv_trim0 trim0 vss vss vdd vdd trim_n0 sky130_fd_sc_hd__inv_1
Xinv_trim1 trim1 vss vss vdd vdd trim_n1 sky130_fd_sc_hd__inv_1
Xinv_trim2 trim2 vss vss vdd vdd trim_n2 sky130_fd_sc_hd__inv_1
Xinv_trim3 trim3 vss vss vdd vdd trim_n3 sky130_fd_sc_hd__inv_1
Xinv_trim4 trim4 vss vss vdd vdd trim_n4 sky130_fd_sc_hd__inv_1

.ends ramp_source
