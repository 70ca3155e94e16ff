KAKRI VF headroom and resistor device regions, code 23 and boost
.include ip/kakri_bias.spice
.include ip/kakri_pump.spice
.include ip/kakri_vfgen.spice
.include ip/kakri_fres.spice

* supply and static controls, run high
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
vpd pd 0 0
vpdb pdb 0 {vdd}
vrun run 0 {vdd}
vrunb runb 0 0
vboost boost 0 0
vboostb boostb 0 {vdd}

* code 23
vdac0 dac0 0 {vdd}
vdac1 dac1 0 {vdd}
vdac2 dac2 0 {vdd}
vdac3 dac3 0 0
vdac4 dac4 0 {vdd}
vdac5 dac5 0 0

* bias, with the op-amp's bias diode on its line
xbias ibias_opamp ibias_vfgen ibias_fres1 ibias_fres2 ibias_fres3 bias_ok pd pdb vdda 0 kakri_bias
xopdiode ibias_opamp ibias_opamp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VF rail with its clock stopped, so vfh is released to vdda
vpclk pclk 0 0
xpump vfh pclk pd pdb vdda vddl 0 kakri_pump

* VF and its wires
xvf vf vsl mid ibias_vfgen dac0 dac1 dac2 dac3 dac4 dac5 boost boostb run runb pd pdb vfh vdda 0 kakri_vfgen
cw_vf vf 0 150f
cw_vfh vfh 0 100f

* three resistors with their terminals at the ends and the middle of the signal range
vlow low 0 1.25
vmid mid 0 1.65
vhigh high 0 2.05
xr1 low high vf vsl ibias_fres1 boost boostb pd pdb dac4 dac5 vdda 0 kakri_fres
xr2 mid mid vf vsl ibias_fres2 boost boostb pd pdb dac4 dac5 vdda 0 kakri_fres
xr3 high low vf vsl ibias_fres3 boost boostb pd pdb dac4 dac5 vdda 0 kakri_fres

* KLU, the sparse solver for this size of matrix (not for .noise, which it breaks)
.options klu

.control
* code 23, then code 23 in boost, then code 63 where VF meets the rail at ss_cold
set mode = normal
foreach b 0 1 2
  if $b = 1
    set mode = boost
    alter vboost dc = $&v(vdda)
    alter vboostb dc = 0
  end
  if $b = 2
    set mode = code63
    alter vboost dc = 0
    alter vboostb dc = $&v(vdda)
    alter vdac3 dc = $&v(vdda)
    alter vdac5 dc = $&v(vdda)
  end
  op
  let vf_v = v(vf)
  let margin_v = v(vfh) - v(vf)
  let vfh_v = v(vfh)
  let out_vds = abs(@m.xvf.xout.msky130_fd_pr__pfet_g5v0d10v5[vds])
  let out_vdsat = abs(@m.xvf.xout.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let out_region_v = out_vds - out_vdsat
  echo "vf_v_{$mode} = $&vf_v"
  echo "vfh_v_{$mode} = $&vfh_v"
  echo "vf_margin_v_{$mode} = $&margin_v"
  echo "vf_out_vds_v_{$mode} = $&out_vds"
  echo "vf_out_vdsat_v_{$mode} = $&out_vdsat"
  echo "vf_out_region_v_{$mode} = $&out_region_v"

* core devices: VDS - VDSsat, and the least of them over the top device of each stack,
* which is the one that must saturate
  let worst = 10
  foreach r 1 2 3
    foreach s 1 2 3 4
      foreach k 1 2 3 4 5 6 7 8
        let vds = @m.xr{$r}.xm{$s}_{$k}.msky130_fd_pr__nfet_g5v0d10v5[vds]
        let vdsat = @m.xr{$r}.xm{$s}_{$k}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
        let region = vds - vdsat
        echo "r{$r}_m{$s}_{$k}_region_v_{$mode} = $&region"
        if $k = 8
          if region < worst
            let worst = region
          end
        end
      end
    end
  end
  echo "stack_region_min_v_{$mode} = $&worst"
end
.endc
.end
