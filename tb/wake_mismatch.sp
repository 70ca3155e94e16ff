KAKRI wake-up of a mismatch sample: one burst, then a gain step
.include ip/kakri_analog.spice

* supplies and references
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
vvcm vcm_source 0 1.65
rvcm vcm_source vcm 100

* The input steps down at the rise of en, so the output leaves rest while the part wakes.
* Once ready has held for some 60 us the input steps back up by 0.5 V; the DC gain comes
* from a biquad fitted to that step, which needs 130 us of record in place of a second burst.
vsig sig 0 pwl(0 1.90 2u 1.90 2.002u 1.40 282u 1.40 282.002u 1.90)
rsig sig vin 1k
cout out 0 5p

* pins, trim at the middle entry (the wake bench sets the trimmed entry)
ven en 0 pwl(0 0 2u 0 2.002u {vddl})
vclk clk 0 pulse(0 {vddl} 0.25u 2n 2n 498n 1u)
vtrim3 trim3 0 {vddl}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
cready ready 0 50f

xdut vin vcm out en clk run_l boost_l dac_l0 dac_l1 dac_l2 dac_l3 dac_l4 dac_l5 bias_ok_l por_l vdda vddl 0 kakri_analog

* sequencer
.model kakri_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kakri_seq.vvp"]
* One threshold, mid-rail at every corner: a band between in_low and in_high reads as X, and
* Verilog counts 0 to X to 1 as two rising clock edges.
.model to_logic adc_bridge in_low=0.9 in_high=0.9
.model to_analog dac_bridge out_low=0 out_high={vddl} t_rise=2n t_fall=2n
ain [clk en trim3 trim2 trim1 trim0 bias_ok_l por_l] [clk_d en_d trim3_d trim2_d trim1_d trim0_d bias_ok_d por_d] to_logic
aseq [clk_d en_d trim3_d trim2_d trim1_d trim0_d bias_ok_d por_d] [run_d boost_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d ready_d] kakri_seq
aout [run_d boost_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d ready_d] [run_l boost_l dac_l5 dac_l4 dac_l3 dac_l2 dac_l1 dac_l0 ready] to_analog

* KLU, the sparse solver for this size of matrix; set in the transient decks only, as it breaks .noise
.options klu
.control
save v(out) v(vin) v(boost_l) v(run_l) v(ready) v(xdut.a) v(xdut.b) v(xdut.vf) v(xdut.vfh)
tran 0.1u 412u 0 0.25u
wrdata wake_wave.txt v(out) v(vin) v(boost_l) v(run_l) v(ready)
* inner nodes, for the waveform plots only
wrdata wake_nodes.txt v(xdut.a) v(xdut.b) v(xdut.vf) v(xdut.vfh)
.endc
.end
