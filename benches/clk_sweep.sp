* clk_sweep: lt_phases turns the clock pin's edge into clean phases (design review FC4).
* lt_phases with its real loads, as in use: letherm_afe (integ_core's switch gates, lt_comp on
* phi1 and making bs, lt_bias and lt_bjt feeding them). The clock pin is driven through rclk with
* tedge edges, a square wave of freq and duty at the source (benches/clock.py's source, in its deck
* form: cycle k rises at k/freq + tedge/2 and falls duty/freq later, 50 % crossings); the sign-off
* rows sweep the source's impedance and edge at 1 MHz and 50 %, and the duty's ends at the highest
* frequency (design review BR4).
* rst_int and cal come from sources timed as letherm_ctrl times them: it sees the source node
* clks (its input threshold vdd/2), changes its outputs on CLK's fall 5 ns later (the cosim
* delay, mk/cosim.mk) with 1 ns edges; lt_phases latches them on the next rise.
* Four runs of known length follow the reset of the operating point (CLK high, C_I under reset):
*   run 1: cycles 1-2, cal = 1  (2 transfers)     run 2: cycles 3-7,   cal = 0  (5 transfers)
*   run 3: cycles 8-10, cal = 1 (3 transfers)     run 4: cycles 11-14, cal = 0  (4 transfers)
* and the reset of cycle 15 ends run 4. Cycle k's CLK rises at k periods and falls duty periods later
* at the source; the logic raises rst_int at the fall ending a run's last cycle and lowers it at the fall
* of the next run's cycle 1 (architecture, Timing; letherm_ctrl).
* benches/clk_sweep.py (the post script) reads the table that this deck writes and prints:
*   bad_runs      runs with a missing or extra reset, a transfer count other than their length, or
*                 a cycle whose bottom-plate enables break lt_phases' truth table
*   glitches      on-pulses of a phase or a switch under 100 ns, runts (past a quarter of vdd, short of half),
*                 from the first CLK fall on (before it the simulator settles the latches from their start),
*                 and overlaps of t1/t2, v1/v0 or a1/a2
*   min_phase_ns, nonoverlap_min_ns, nonoverlap_max_ns, early_min_ns, early_max_ns, p1d_min_ns
* Tolerances: a flip-flop's state nodes hold a few fC, far under ngspice's default charge tolerance
* (chgtol = 1e-14 C), so its time-step control did not see them: at reltol 1e-4 and a 5 ns maximum
* step a latch settled in its other state within one step while the clock pin ramped, and the
* phase edges moved by up to 7 ns from run to run (design failures, FC4). chgtol = 1e-16 C puts the
* latches' charge under the step control: the same deck then gave the edges of reltol 1e-5 within 0.1 ns.
* Maximum step 1 ns: with 5 ns, at 5 kOhm and 100 ns edges (tt), the Schmitt input's first rising
* switch came 5.3 ns early (clk_in at 1.43 V, not 1.52 V); at 1 ns every edge agrees within 0.12 ns
* with a run at reltol 1e-5, chgtol 1e-17 and 1 ns (build/tolcheck), for 25 % more CPU.
.include ../spice/letherm_afe.spice
.param rclk=1k tedge=20n duty=0.5 freq=1meg
.option chgtol=1e-16 method=gear
* fall j's source crosses vdd/2 at f(j) = j/freq + duty/freq + tedge/2; the logic's outputs move 5 ns later
.param per={1/freq} fo={duty/freq+tedge/2+5n}
* the stop: 0.6 periods past cycle 15's rise, for the post script to see its reset
.csparam tstop={15.6/freq}

vdd vdd 0 {vdd}
vclk clks 0 pulse({vdd} 0 {duty/freq} {tedge} {tedge} {(1-duty)/freq-tedge} {1/freq})
rclk clks clk_in {rclk}
* rst_int high over [0, fall 1], [fall 2, fall 3], [fall 7, fall 8], [fall 10, fall 11], [fall 14, end]
vrst rst_int 0 pwl(0 {vdd} {1*per+fo} {vdd} {1*per+fo+1n} 0
+ {2*per+fo} 0 {2*per+fo+1n} {vdd} {3*per+fo} {vdd} {3*per+fo+1n} 0
+ {7*per+fo} 0 {7*per+fo+1n} {vdd} {8*per+fo} {vdd} {8*per+fo+1n} 0
+ {10*per+fo} 0 {10*per+fo+1n} {vdd} {11*per+fo} {vdd} {11*per+fo+1n} 0
+ {14*per+fo} 0 {14*per+fo+1n} {vdd})
* cal = 1 for runs 1 and 3: changed at the fall that ends the previous run
vcal cal 0 pwl(0 {vdd} {2*per+fo} {vdd} {2*per+fo+1n} 0
+ {7*per+fo} 0 {7*per+fo+1n} {vdd} {10*per+fo} {vdd} {10*per+fo+1n} 0)
xafe vdd 0 clk_in cal rst_int bs phi1 phi2 vint vcm vcm_s vbe1 vbe2 vbp letherm_afe
* lt_comp's start: the operating point (phi1, the StrongARM evaluating, no decision taken) leaves its
* outputs at their balanced point, and its first reset, at the first CLK fall, then set its SR latch
* either way: at tt with 5 kOhm and 100 ns edges bs rose at that fall and gave v1 a 16 ns pulse over
* v0 (design failures, BR4). Held as the SR latch's own .ic has it (lq low, bs low): ob low, so oa high.
.ic v(xafe.xcmp.ob)=0

.control
* noopiter: the transient's operating point goes straight to gmin stepping. From ngspice's start,
* Newton fails on this deck anyway, after the itl1 = 5000 iterations of signoff's options, and the
* flip-flops and latches are held by their .ic through it (idd's operating point: 1.8 s against
* 29 s of CPU, the same start; build/optest2).
option noopiter
set num_threads=1
save v(clks) v(clk_in) v(phi1) v(phi2) v(bs) v(cal) v(rst_int) v(xafe.t1) v(xafe.t1b) v(xafe.t2) v(xafe.t2b)
+ v(xafe.v1) v(xafe.v1b) v(xafe.v0) v(xafe.v0b) v(xafe.a1) v(xafe.a1b) v(xafe.a2) v(xafe.a2b) v(xafe.rs) v(xafe.rsb)
tran 0.1n $&tstop 0 1n
set wr_singlescale
set wr_vecnames
wrdata clk_sweep.txt v(clks) v(clk_in) v(phi1) v(phi2) v(bs) v(cal) v(rst_int) v(xafe.t1) v(xafe.t1b) v(xafe.t2) v(xafe.t2b)
+ v(xafe.v1) v(xafe.v1b) v(xafe.v0) v(xafe.v0b) v(xafe.a1) v(xafe.a1b) v(xafe.a2) v(xafe.a2b) v(xafe.rs) v(xafe.rsb)
.endc
.end
