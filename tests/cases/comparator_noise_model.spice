* small comparator model for the noise bench: linear pre-amplifier, sampling latch
* RIN, GM, RO, CO, RL, CL and LATCHDT (kelvin above the circuit) are filled in by tests/test_noise.py
.subckt comparator vinp vinn vcm ibias clk outp outn valid vdd vss
* input resistors, the pre-amplifier's only large noise
Rinp vinp ip RIN
Rinn vinn in RIN

* pre-amplifier, gain 2 GM RO and pole RO CO, outputs around 0.54 V
Epcm pcm vss vdd vss 0.3
Gxp pcm xp ip in GM
Gxn pcm xn in ip GM
Rxp xp pcm RO
Rxn xn pcm RO
Cxp xp vss CO
Cxn xn vss CO

* Regeneration nodes: RL and CL to a common level that follows the clock to half the
* supply, so lp and ln rise after each clock edge and the latch noise is 2kT/CL.
Elcm lcm0 vss clk vss 0.5
Rlcm lcm0 lcm 1k noisy=0
Clcm lcm vss 3p
Rlp lp lcm RL dtemp=LATCHDT
Rln ln lcm RL dtemp=LATCHDT
Clp lp vss CL
Cln ln vss CL

* Sample the sum 4 ns after the rising clock edge, once lp and ln have gathered the
* noise since the edge, and hold it until the next sample. A matched line delays the clock.
Tdelay clk vss clkd vss z0=50 td=4n
Rterm clkd vss 50
Bsum sum vss V = v(xp) - v(xn) + v(lp) - v(ln)
S1 sum held vss clkd track
C1 held vss 1p
Ebuffer copy vss held vss 1
S2 copy out clkd vss hold
C2 out vss 1p
Bp outp vss V = v(vdd) * (0.5 + 0.5 * tanh(v(out) / 1u))
Bn outn vss V = v(vdd) - v(outp)
Bvalid valid vss V = v(clk)
.model track sw vt=-0.6 vh=0.01 ron=1 roff=1e12
.model hold sw vt=1.2 vh=0.01 ron=1 roff=1e12
.ends comparator
