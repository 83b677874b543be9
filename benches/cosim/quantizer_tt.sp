quantizer conversions at tt with the SAR logic in Icarus Verilog through d_cosim
* models, netlist and logic are copied into the run folder by benches/cosim/run.py
.include models.spice
.include quantizer.spice
.option klu

* supplies, references, bias and clock
Vdd vdd 0 1.8
Vss vss 0 0
Vrefp vrefp 0 1.5
Vrefn vrefn 0 0.3
Vcm vcm 0 0.9
Ibias vdd ibias 10u
Vclk clk 0 PULSE(0 1.8 12.5n 50p 50p 12.45n 25n)

* differential input, stepped while each conversion tracks
* Each level lies half an LSB (18.75 mV) from the edges of its ideal code (8, 29, 40, 61).
.param d1=-0.88125 d2=-0.09375 d3=0.31875 d4=1.10625
Vinp vinp 0 PWL(0 {0.9+d1/2} 253n {0.9+d1/2} 253.1n {0.9+d2/2} 453n {0.9+d2/2} 453.1n {0.9+d3/2}
+ 653n {0.9+d3/2} 653.1n {0.9+d4/2})
Vinn vinn 0 PWL(0 {0.9-d1/2} 253n {0.9-d1/2} 253.1n {0.9-d2/2} 453n {0.9-d2/2} 453.1n {0.9-d3/2}
+ 653n {0.9-d3/2} 653.1n {0.9-d4/2})

* trim at mid code 16, calibration off
Vtrim4 trim4 0 1.8
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Vcal cal 0 0

* SAR logic, reset for the first two cycles
Vrst rst 0 PWL(0 1.8 60n 1.8 60.1n 0)
Venable enable 0 1.8
atolog [clk rst enable outp valid] [clk_d rst_d enable_d outp_d valid_d] tolog
.model tolog adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
asar [clk_d rst_d enable_d outp_d valid_d]
+ [track_d dac_p4_d dac_p3_d dac_p2_d dac_p1_d dac_p0_d dac_n4_d dac_n3_d dac_n2_d dac_n1_d dac_n0_d
+ dac_en4_d dac_en3_d dac_en2_d dac_en1_d dac_en0_d term_p_d term_n_d dec5_d dec4_d dec3_d dec2_d dec1_d dec0_d
+ code5_d code4_d code3_d code2_d code1_d code0_d code_valid_d] sar
* The logic's outputs leave 100 ps after its events.
.model sar d_cosim simulation="ivlng" sim_args=["sar_logic.vvp"] delay=100p
atoana [track_d dac_p4_d dac_p3_d dac_p2_d dac_p1_d dac_p0_d dac_n4_d dac_n3_d dac_n2_d dac_n1_d dac_n0_d
+ dac_en4_d dac_en3_d dac_en2_d dac_en1_d dac_en0_d term_p_d term_n_d code5_d code4_d code3_d code2_d code1_d code0_d
+ code_valid_d]
+ [track dac_p4 dac_p3 dac_p2 dac_p1 dac_p0 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ dac_en4 dac_en3 dac_en2 dac_en1 dac_en0 term_p term_n code5 code4 code3 code2 code1 code0 code_valid] toana
.model toana dac_bridge out_low=0 out_high=1.8 t_rise=100p t_fall=100p

* the top plates float until the first track, so the operating point starts them at vcm
.ic v(topp)=0.9 v(topn)=0.9
Xdut vinp vinn vrefp vrefn vcm ibias clk track dac_p0 dac_p1 dac_p2 dac_p3 dac_p4
+ dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 dac_en0 dac_en1 dac_en2 dac_en3 dac_en4 term_p term_n
+ cal trim0 trim1 trim2 trim3 trim4 outp outn valid topp topn vdd vss quantizer

.control
set num_threads=1
tran 200p 900n 0 200p

* read each code while code_valid falls, a cycle after it was loaded, the top-plate difference 0.2 ns
* before each of the six clock edges that follow the fall of track, where the comparator decides,
* and the residue 1 ns before track rises after the reset, ahead of the comparator's reset at the
* same clock edge
let top_difference = v(topp) - v(topn)
let conversion = 1
while conversion <= 4
  let value = 0
  let bit = 0
  while bit <= 5
    set bitname = "code{$&bit}"
    meas tran level find v($bitname) when v(code_valid)=0.9 fall=$&conversion
    let value = value + (level gt 0.9) * 2^bit
    let bit = bit + 1
  end
  echo code{$&conversion} = $&value
  meas tran track_fall when v(track)=0.9 fall=$&conversion td=60n
  let decision = 1
  while decision <= 6
    meas tran edge when v(clk)=0.9 rise=$&decision td=$&track_fall
    let before = edge - 0.2n
    meas tran top find top_difference at=$&before
    echo top{$&conversion}_{$&decision} = $&top
    let decision = decision + 1
  end
  meas tran track_rise when v(track)=0.9 rise=$&conversion td=60n
  let read_at = track_rise - 1n
  meas tran residue find top_difference at=$&read_at
  echo residue{$&conversion} = $&residue
  let conversion = conversion + 1
end
rusage all
.endc
.end
