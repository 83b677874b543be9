quantizer kickback with the DAC held, written by python3 -m sugtrim.kickback
* supplies, references, bias and clock
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefp vrefp 0 1.5
Vrefn vrefn 0 0.3
Vcm vcm 0 0.9
Ibias vdd ibias 10u
Vclk clk 0 PWL(0 0
+ 75n 0 75.05n {vdd} 87.5n {vdd} 87.55n 0
+ 100n 0 100.05n {vdd} 112.5n {vdd} 112.55n 0
+ 150n 0 150.05n {vdd} 162.5n {vdd} 162.55n 0
+ 175n 0 175.05n {vdd} 187.5n {vdd} 187.55n 0
+ 275n 0 275.05n {vdd} 287.5n {vdd} 287.55n 0
+ 300n 0 300.05n {vdd} 312.5n {vdd} 312.55n 0
+ 350n 0 350.05n {vdd} 362.5n {vdd} 362.55n 0
+ 375n 0 375.05n {vdd} 387.5n {vdd} 387.55n 0)

* +1 LSB tracked in the first conversion, -1 LSB in the second
Vinp vinp 0 PWL(0 0.91875 200n 0.91875 200.1n 0.88125)
Vinn vinn 0 PWL(0 0.88125 200n 0.88125 200.1n 0.91875)
Vtrack track 0 PWL(0 0 500p 0 600p {vdd} 40n {vdd} 40.1n 0 200.5n 0 200.6n {vdd} 240n {vdd} 240.1n 0)

* groups 4 and 3 move 24 LSB against the sample in the quiet cycle before the third edge
* the other groups and both terminating units stay at vcm
Ven0 dac_en0 0 0
Vp0 dac_p0 0 {vdd}
Vn0 dac_n0 0 0
Ven1 dac_en1 0 0
Vp1 dac_p1 0 {vdd}
Vn1 dac_n1 0 0
Ven2 dac_en2 0 0
Vp2 dac_p2 0 {vdd}
Vn2 dac_n2 0 0
Ven3 dac_en3 0 PWL(0 0 125n 0 125.1n {vdd} 200n {vdd} 200.1n 0 325n 0 325.1n {vdd})
Vp3 dac_p3 0 PWL(0 0 212.5n 0 212.6n {vdd})
Vn3 dac_n3 0 PWL(0 {vdd} 212.5n {vdd} 212.6n 0)
Ven4 dac_en4 0 PWL(0 0 125n 0 125.1n {vdd} 200n {vdd} 200.1n 0 325n 0 325.1n {vdd})
Vp4 dac_p4 0 PWL(0 0 212.5n 0 212.6n {vdd})
Vn4 dac_n4 0 PWL(0 {vdd} 212.5n {vdd} 212.6n 0)
Vtermp term_p 0 0
Vtermn term_n 0 0

* trim at code 16, calibration off
Vcal cal 0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 {vdd}

* the top plates float until the first track, so the operating point starts them at vcm
.ic v(topp)=0.9 v(topn)=0.9
Xdut vinp vinn vrefp vrefn vcm ibias clk track dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 dac_en0 dac_en1 dac_en2 dac_en3 dac_en4 term_p term_n cal trim0 trim1 trim2 trim3 trim4 outp outn valid topp topn vdd vss quantizer

.control
set num_threads=1
tran 200p 400n 0 200p
let diff = v(topp) - v(topn)
let common = (v(topp) + v(topn)) / 2
meas tran supply find v(vdd) at=25n
* decision 1 of conversion 1, +1 LSB
meas tran c1d1_before find diff at=74.8n
meas tran c1d1_latched find diff at=87.3n
meas tran c1d1_reset find diff at=99.8n
meas tran c1d1_common_before find common at=74.8n
meas tran c1d1_common_latched find common at=87.3n
meas tran c1d1_common_reset find common at=99.8n
meas tran c1d1_outp find v(outp) at=87.3n
meas tran c1d1_outn find v(outn) at=87.3n
echo c1d1_level = 1
* decision 2 of conversion 1, +1 LSB
meas tran c1d2_before find diff at=99.8n
meas tran c1d2_latched find diff at=112.3n
meas tran c1d2_reset find diff at=124.8n
meas tran c1d2_common_before find common at=99.8n
meas tran c1d2_common_latched find common at=112.3n
meas tran c1d2_common_reset find common at=124.8n
meas tran c1d2_outp find v(outp) at=112.3n
meas tran c1d2_outn find v(outn) at=112.3n
echo c1d2_level = 1
* decision 3 of conversion 1, -23 LSB
meas tran c1d3_before find diff at=149.8n
meas tran c1d3_latched find diff at=162.3n
meas tran c1d3_reset find diff at=174.8n
meas tran c1d3_common_before find common at=149.8n
meas tran c1d3_common_latched find common at=162.3n
meas tran c1d3_common_reset find common at=174.8n
meas tran c1d3_outp find v(outp) at=162.3n
meas tran c1d3_outn find v(outn) at=162.3n
echo c1d3_level = -23
* decision 4 of conversion 1, -23 LSB
meas tran c1d4_before find diff at=174.8n
meas tran c1d4_latched find diff at=187.3n
meas tran c1d4_reset find diff at=199.8n
meas tran c1d4_common_before find common at=174.8n
meas tran c1d4_common_latched find common at=187.3n
meas tran c1d4_common_reset find common at=199.8n
meas tran c1d4_outp find v(outp) at=187.3n
meas tran c1d4_outn find v(outn) at=187.3n
echo c1d4_level = -23
* decision 1 of conversion 2, -1 LSB
meas tran c2d1_before find diff at=274.8n
meas tran c2d1_latched find diff at=287.3n
meas tran c2d1_reset find diff at=299.8n
meas tran c2d1_common_before find common at=274.8n
meas tran c2d1_common_latched find common at=287.3n
meas tran c2d1_common_reset find common at=299.8n
meas tran c2d1_outp find v(outp) at=287.3n
meas tran c2d1_outn find v(outn) at=287.3n
echo c2d1_level = -1
* decision 2 of conversion 2, -1 LSB
meas tran c2d2_before find diff at=299.8n
meas tran c2d2_latched find diff at=312.3n
meas tran c2d2_reset find diff at=324.8n
meas tran c2d2_common_before find common at=299.8n
meas tran c2d2_common_latched find common at=312.3n
meas tran c2d2_common_reset find common at=324.8n
meas tran c2d2_outp find v(outp) at=312.3n
meas tran c2d2_outn find v(outn) at=312.3n
echo c2d2_level = -1
* decision 3 of conversion 2, +23 LSB
meas tran c2d3_before find diff at=349.8n
meas tran c2d3_latched find diff at=362.3n
meas tran c2d3_reset find diff at=374.8n
meas tran c2d3_common_before find common at=349.8n
meas tran c2d3_common_latched find common at=362.3n
meas tran c2d3_common_reset find common at=374.8n
meas tran c2d3_outp find v(outp) at=362.3n
meas tran c2d3_outn find v(outn) at=362.3n
echo c2d3_level = 23
* decision 4 of conversion 2, +23 LSB
meas tran c2d4_before find diff at=374.8n
meas tran c2d4_latched find diff at=387.3n
meas tran c2d4_reset find diff at=399.8n
meas tran c2d4_common_before find common at=374.8n
meas tran c2d4_common_latched find common at=387.3n
meas tran c2d4_common_reset find common at=399.8n
meas tran c2d4_outp find v(outp) at=387.3n
meas tran c2d4_outn find v(outn) at=387.3n
echo c2d4_level = 23
echo lsb_v = 0.0375
echo cycles = 16
.endc
.end
