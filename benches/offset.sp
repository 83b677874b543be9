comparator pre-trim offset by bisection, written by python3 -m sugtrim.benches
* supplies, bias and clock
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 0.9
Ibias vdd ibias 10u
Vclk clk 0 PULSE(0 {vdd} 12.5n 50p 50p 12.45n 25n)

Xdut vinp vinn vcm ibias clk outp outn valid vdd vss comparator

* The extracted latch takes up to 5 ns to decide near its trip point, so each decision
* is read 10 ns after its rising clock edge. The input steps at the same time,
* while the equalizer still holds the pre-amplifier outputs together.
Vread read 0 PULSE(0 {vdd} 22.5n 50p 50p 12.45n 25n)

* Hold the decisions in flip-flops. A behavioural source fed straight from outp and
* outn stalled the Newton solver in an earlier trial, so the input is set from the
* bridged flip-flop outputs only.
Abridge [read outp outn] [read_d high_d low_d] logic_in
.model logic_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
Azero zero_d low_level
.model low_level d_pulldown

* move a one-hot cycle token on each falling read edge
Atoken0 zero_d ~read_d NULL NULL cycle0 NULL flop_set
Atoken1 cycle0 ~read_d NULL NULL cycle1 NULL flop
Atoken2 cycle1 ~read_d NULL NULL cycle2 NULL flop
Atoken3 cycle2 ~read_d NULL NULL cycle3 NULL flop
Atoken4 cycle3 ~read_d NULL NULL cycle4 NULL flop
Atoken5 cycle4 ~read_d NULL NULL cycle5 NULL flop
Atoken6 cycle5 ~read_d NULL NULL cycle6 NULL flop
Atoken7 cycle6 ~read_d NULL NULL cycle7 NULL flop
Atoken8 cycle7 ~read_d NULL NULL cycle8 NULL flop

* take decision k at the read edge of cycle k
Agate0 [read_d cycle0] take0 gate
Aup0 low_d take0 NULL NULL up0_d NULL flop
Adown0 high_d take0 NULL NULL down0_d NULL flop
Agate1 [read_d cycle1] take1 gate
Aup1 low_d take1 NULL NULL up1_d NULL flop
Adown1 high_d take1 NULL NULL down1_d NULL flop
Agate2 [read_d cycle2] take2 gate
Aup2 low_d take2 NULL NULL up2_d NULL flop
Adown2 high_d take2 NULL NULL down2_d NULL flop
Agate3 [read_d cycle3] take3 gate
Aup3 low_d take3 NULL NULL up3_d NULL flop
Adown3 high_d take3 NULL NULL down3_d NULL flop
Agate4 [read_d cycle4] take4 gate
Aup4 low_d take4 NULL NULL up4_d NULL flop
Adown4 high_d take4 NULL NULL down4_d NULL flop
Agate5 [read_d cycle5] take5 gate
Aup5 low_d take5 NULL NULL up5_d NULL flop
Adown5 high_d take5 NULL NULL down5_d NULL flop
Agate6 [read_d cycle6] take6 gate
Aup6 low_d take6 NULL NULL up6_d NULL flop
Adown6 high_d take6 NULL NULL down6_d NULL flop
Agate7 [read_d cycle7] take7 gate
Aup7 low_d take7 NULL NULL up7_d NULL flop
Adown7 high_d take7 NULL NULL down7_d NULL flop
Agate8 [read_d cycle8] take8 gate
Aup8 low_d take8 NULL NULL up8_d NULL flop
Adown8 high_d take8 NULL NULL down8_d NULL flop
.model flop_set d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=1)
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0)
.model gate d_and(rise_delay=10p fall_delay=10p)

* An unknown level comes back as 0.3, so an unread decision never sums to one.
Aback0 [up0_d down0_d] [up0 down0] logic_out
Aback1 [up1_d down1_d] [up1 down1] logic_out
Aback2 [up2_d down2_d] [up2 down2] logic_out
Aback3 [up3_d down3_d] [up3 down3] logic_out
Aback4 [up4_d down4_d] [up4 down4] logic_out
Aback5 [up5_d down5_d] [up5 down5] logic_out
Aback6 [up6_d down6_d] [up6 down6] logic_out
Aback7 [up7_d down7_d] [up7 down7] logic_out
Aback8 [up8_d down8_d] [up8 down8] logic_out
.model logic_out dac_bridge(out_low=0 out_high=1 out_undef=0.3 t_rise=100p t_fall=100p)

* set the input from the held decisions
Bdiff vdiff 0 V = 1e-3 * (
+ 12.8 * (v(up0) - v(down0)) +
+ 6.4 * (v(up1) - v(down1)) +
+ 3.2 * (v(up2) - v(down2)) +
+ 1.6 * (v(up3) - v(down3)) +
+ 0.8 * (v(up4) - v(down4)) +
+ 0.4 * (v(up5) - v(down5)) +
+ 0.2 * (v(up6) - v(down6)) +
+ 0.1 * (v(up7) - v(down7)) +
+ 0.05 * (v(up8) - v(down8)))
Einp vinp vcm vdiff 0 0.5
Einn vinn vcm vdiff 0 -0.5

.control
set num_threads=1
tran 25n 225n 0 200p

* read the held decisions at the end of the run
let last = length(time) - 1
let up = vector(9) * 0
let down = vector(9) * 0
let up[0] = up0[last]
let down[0] = down0[last]
let up[1] = up1[last]
let down[1] = down1[last]
let up[2] = up2[last]
let down[2] = down2[last]
let up[3] = up3[last]
let down[3] = down3[last]
let up[4] = up4[last]
let down[4] = down4[last]
let up[5] = up5[last]
let down[5] = down5[last]
let up[6] = up6[last]
let down[6] = down6[last]
let up[7] = up7[last]
let down[7] = down7[last]
let up[8] = up8[last]
let down[8] = down8[last]
let weight = 25.6 / 2 ^ (vector(9) + 1)

* void the run when a decision was not exactly one of outp and outn
if mean(abs(up + down - 1)) > 1e-3
  echo error: a decision was read as neither or both of outp and outn
  quit 1
end

* check the input against the decisions
let figure = 9 * mean((up - down) * weight)
let applied = 1000 * (v(vinp)[last] - v(vinn)[last])
if abs(applied - figure) > 1e-3
  echo error: the input ended at $&applied mV, the decisions give $&figure mV
  quit 1
end

* give the range end when the decision never changed
if mean(up) > 0.999
  let figure = 25.6
end
if mean(down) > 0.999
  let figure = -25.6
end
echo pretrim_mv = $&figure
echo cycles = 9
.endc
.end
