* ideal clocked comparator with offset vos_case, hysteresis hys_case and output softness soft_case, stand-in for the offset deck tests
.subckt comparator vinp vinn vcm ibias clk outp outn valid vdd vss
* Track with the threshold moved by hys_case towards the last decision, which outp
* still holds while clk is low.
Bdiff diff vss V = v(vinp) - v(vinn) - vos_case + hys_case * (2 * v(outp) / v(vdd) - 1)

* sample on the rising clock edge, hold until the next
S1 diff held vss clk track
C1 held vss 1p
Ebuffer copy vss held vss 1
S2 copy out clk vss hold
C2 out vss 1p

* outputs, outp high when vinp - vinn is above the offset
Bp outp vss V = v(vdd) * (0.5 + 0.5 * tanh(v(out) / soft_case))
Bn outn vss V = v(vdd) - v(outp)
Bvalid valid vss V = v(clk)

* break before make at both clock edges
.model track sw vt=-0.6 vh=0.01 ron=1 roff=1e12
.model hold sw vt=1.2 vh=0.01 ron=1 roff=1e12
.ends comparator
