KAKRI THD at trim entry 8, one step above the code trimmed at tt
.include ip/kakri_analog.spice

* supplies and references
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
vvcm vcm_source 0 1.65
rvcm vcm_source vcm 100

* tone through its source impedance
vsig sig 0 sin(1.65 0.4 1k 0 0 0)
rsig sig vin 1k
cout out 0 5p

* static sequencer levels: enabled, running, not boosted
* code 23, trim entry 8
ven en 0 {vddl}
* clock stopped: the pump's released state, vfh at vdda
vclk clk 0 0
vrun run_l 0 {vddl}
vboost boost_l 0 0
vdac0 dac_l0 0 {vddl}
vdac1 dac_l1 0 {vddl}
vdac2 dac_l2 0 {vddl}
vdac3 dac_l3 0 0
vdac4 dac_l4 0 {vddl}
vdac5 dac_l5 0 0

xdut vin vcm out en clk run_l boost_l dac_l0 dac_l1 dac_l2 dac_l3 dac_l4 dac_l5 bias_ok_l por_l vdda vddl 0 kakri_analog

* The first 1 ms lets the filter settle from its operating point (some 18 of its 56 us time
* constants); the last 2 ms are the record.
* KLU, the sparse solver for this size of matrix; set in the transient decks only, as it breaks .noise
.options reltol=1e-4 vntol=1e-7 klu
.control
save v(out) v(vin)
tran 0.2u 3m 0 0.5u
wrdata thd_wave.txt v(out) v(vin)
.endc
.end
