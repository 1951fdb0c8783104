* Letherm analog front end: every analog block of the sensor, joined as in the
* architecture's block diagram. Decks .include this file; signoff supplies the
* leaves (lt_bias, lt_bjt, lt_phases, lt_comp, integ_core) in their place.
*
* Ports: supplies; clk_in the 1 MHz clock pin; cal and rst_int from the logic
* (changed on CLK's fall, latched here on its rise); bs the comparator's bit to
* the logic; the rest are observation points for benches.
.include integ_core.spice

.subckt letherm_afe VDD VSS clk_in cal rst_int bs phi1 phi2 vint vcm vcm_s vbe1 vbe2 vbp
* bias: beta multiplier, quiet vcm for the OTA and the comparator, buffered vcm_s for the top plates
xbias VDD VSS vbp vbn vcm vcm_s lt_bias
* the pnp pair at I and 8I
xbjt VDD VSS vbp vbe1 vbe2 lt_bjt
* integrator core: OTA, switches, C_V / C_A / C_I array
xcore VDD VSS vbp vcm vcm_s vbe1 vbe2 vint t1 t1b t2 t2b v1 v1b v0 v0b a1 a1b a2 a2b rs rsb integ_core
* comparator: inp = vcm_s, inn = vint, so bs = 1 when vint < vcm (design review O3). Its
* reference is the buffered vcm_s, not the quiet vcm: the input pair's gate charge moves at
* each decision and each reset (about 11 fC), which held vcm 1.6 mV high through phi1 (behind
* its 2.9 us filter) and so shifted every transfer by (C_V + C_A) x 1.6 mV; vcm_s recovers
* from it within the phase, long before the top plates sample it at the end of phi1. The
* comparator's offset, vcm_s - vcm included, only moves the residue's range: the estimate
* from count and residue does not depend on it.
xcmp VDD VSS vcm_s vint phi1 bs lt_comp
* phases, latches of cal and rst_int on CLK's rise, bit gating and switch drivers
xph VDD VSS clk_in cal rst_int bs phi1 phi2 t1 t1b t2 t2b v1 v1b v0 v0b a1 a1b a2 a2b rs rsb lt_phases
.ends letherm_afe
