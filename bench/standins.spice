* behavioural stand-ins for bringing the loop up, one block at a time
* never part of a signed-off run: bench/closed_loop.py --standin NAME,... swaps them in

.subckt bias en fast ib_cp ib_ring vmid vdd vss
iref vdd ib_cp 10u
iring vdd ib_ring 1m
vmid vmid vss 0.85
.ends bias

.subckt loop_filter in vctrl vss
c1 in vss 2.3p
r2 in n2 4k
c2 n2 vss 70p
r3 in vctrl 17.6k
c3 vctrl vss 0.31p
.ends loop_filter

* 800 MHz at band 8 and 0.85 V, 5 % a band, K_rel 0.6 /V
.subckt ring vctrl band0 band1 band2 band3 ib_ring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
bf cycles vss i = -(time > 0 ? 1 : 0) * 800e6 * pwr(1.05, (v(band0) + 2*v(band1) + 4*v(band2) + 8*v(band3)) / 1.8 - 8) * (1 + 0.6*(v(vctrl) - 0.85))
ccycles cycles vss 1
rleak cycles vss 1e12
bp0 ph0 vss v = 0.9*(1 + tanh(8*sin(6.283185307*(v(cycles) - 0/8))))
bp1 ph1 vss v = 0.9*(1 + tanh(8*sin(6.283185307*(v(cycles) - 1/8))))
bp2 ph2 vss v = 0.9*(1 + tanh(8*sin(6.283185307*(v(cycles) - 2/8))))
bp3 ph3 vss v = 0.9*(1 + tanh(8*sin(6.283185307*(v(cycles) - 3/8))))
bp4 ph4 vss v = 0.9*(1 + tanh(8*sin(6.283185307*(v(cycles) - 4/8))))
bp5 ph5 vss v = 0.9*(1 + tanh(8*sin(6.283185307*(v(cycles) - 5/8))))
bp6 ph6 vss v = 0.9*(1 + tanh(8*sin(6.283185307*(v(cycles) - 6/8))))
bp7 ph7 vss v = 0.9*(1 + tanh(8*sin(6.283185307*(v(cycles) - 7/8))))
rib ib_ring vss 1.25k
.ends ring

.subckt phase_buffer in out tap vdd vss
bout out vss v = 0.9*(1 + tanh(20*(v(in) - 0.9)))
btap tap vss v = 0.9*(1 - tanh(20*(v(in) - 0.9)))
.ends phase_buffer

.model sb_adc adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p)
.model sb_dac dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.model sb_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model sb_and d_and(rise_delay=250p fall_delay=20p)
.model sb_or d_or(rise_delay=1p fall_delay=1p)
.model sb_inv d_inverter(rise_delay=1p fall_delay=1p)
.model sb_high d_pullup(load=1p)
.model sb_div d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=20p fall_delay=20p)

.subckt pfd ref fb en up upb dn dnb pe vdd vss
abr [ref fb en] [dref dfb den] sb_adc
ahigh one sb_high
aoff den doff sb_inv
aboth [dup ddn] dboth sb_and
aclear [dboth doff] dclear sb_or
aup one dref nil dclear dup dupb sb_dff
adn one dfb nil dclear ddn ddnb sb_dff
anil nil sb_low
aout [dup dupb ddn ddnb] [up upb dn dnb] sb_dac
vpe pe vss 0
.ends pfd
.model sb_low d_pulldown(load=1p)

.subckt cp up upb dn dnb en preset vmid ib_cp out vdd vss
bpump vss out i = 100u * (v(up) - v(dn)) / 1.8 * (v(en) > 0.9 ? 1 : 0)
rib ib_cp vss 60k
.ends cp

* divide by 16 only; b and a are ignored
.subckt prescaler clk mc out vdd vss
bout out vss v = v(clk)
.ends prescaler

.subckt counters clk b0 b1 b2 a0 a1 rst mc fb fb_logic vdd vss
abr [clk] [dclk] sb_adc
adiv dclk dfb sb_div
aout [dfb dfb] [fb fb_logic] sb_dac
vmc mc vss 0
.ends counters
