* trim_search on a behavioural ramp whose crossing follows the trim pins by a known law

* Each clock edge at first_edge + (K - 1) x period raises settle from 4 ns to 7.1 ns and the
* onset from 10 ns. The ramp is held from 4 ns to 7.1 ns + tx, then charges 1 pF with
* i0 x (0.8 + 0.4 trim / 31) + i1 to 0.5 V, so W = tx + 0.5 pC / I - 2.9 ns.
.param period=500n first_edge=50n vdd=1.8 trim=16
.param i0=1.8u i1=0 tx=0 vth=0.5
.param search_first=6 search_periods=5 code_edges=40 code_lead=200n
.func codebit(c, b) {floor(c / pow(2, b)) - 2 * floor(c / pow(2, b + 1))}
.csparam period={period} first_edge={first_edge} vdd_level={vdd} logic_half={vdd / 2}
.csparam trim_start={trim} search_first={search_first} search_periods={search_periods}
.csparam code_edges={code_edges} code_lead={code_lead}

Vtrim0 trim0 0 {vdd * codebit(trim, 0)}
Vtrim1 trim1 0 {vdd * codebit(trim, 1)}
Vtrim2 trim2 0 {vdd * codebit(trim, 2)}
Vtrim3 trim3 0 {vdd * codebit(trim, 3)}
Vtrim4 trim4 0 {vdd * codebit(trim, 4)}
Vvhv vhv 0 5

.subckt pulse_stub done heat
Vonset onset_src 0 pulse(0 1.8 {first_edge + 10n} 0.1n 0.1n 100n {period})
Ronset onset_src onset 10
Bheat heat_src 0 V = 5 * (1 - u(V(onset) - 0.9) * u(0.9 - V(done)))
Rheat heat_src heat 1k
Cheat heat 0 1p
.ends

.subckt core_stub trim0 trim1 trim2 trim3 trim4 heat
Vsettle settle_src 0 pulse(0 1.8 {first_edge + 4n} 0.1n 0.1n 3n {period})
Rsettle settle_src settle 10
Vreset ramp_rst 0 pulse(0 1.8 {first_edge + 4n} 0.1n 0.1n {3n + tx} {period})
Sreset ramp 0 ramp_rst 0 switch_reset
.model switch_reset sw vt=0.9 vh=0.1 ron=10 roff=1e12
Bramp 0 ramp I = {i0} * (0.8 + 0.4 * (V(trim0) + 2 * V(trim1) + 4 * V(trim2) + 8 * V(trim3)
+ + 16 * V(trim4)) / {vdd} / 31) + {i1}
Cramp ramp 0 1p
Bdone done_src 0 V = 0.9 * (1 + tanh((V(ramp) - {vth}) / 1m))
Rdone done_src done 100
Cdone done 0 10f
Xpulse done heat pulse_stub
.ends

Xcore trim0 trim1 trim2 trim3 trim4 heat core_stub

.control
save v(heat) v(vhv)
let tstop = first_edge + 10.2 * period
.endc

.include $ROOT/benches/trim_search.inc

.end
