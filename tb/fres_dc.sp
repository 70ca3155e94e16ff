floating resistor DC sweep
.include ip/kakri_fres.spice

* VF made as the generator makes it, from a vss-type and a vf-type stack in
* series fed with (beta S^2)/8. 0.160 uA gives 1 MOhm at tt (VF = 2.884 V).
.subckt vfstack d g s b
x1 d g a7 b sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
x2 a7 g a6 b sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
x3 a6 g a5 b sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
x4 a5 g a4 b sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
x5 a4 g a3 b sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
x6 a3 g a2 b sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
x7 a2 g a1 b sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
x8 a1 g s b sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
.ends

* The trimmed part needs more VF when hot, up to 3.45 V for ss at 105 C with the
* passives high. Above 27 C the stack current rises to 0.262 uA at 105 C, which
* lands there. It is fed from a 5 V reference, because VF then sits above vdda.
vref ref 0 5
bvf ref vf i = 0.160u*(1 + 0.0082*max(temper - 27, 0))
* The stack hangs from vsl, held where it centres mid on 1.65 V and stopped at vss,
* as the generator's centring loop holds it.
bvsl vsl 0 v = max(0, 1.65 - v(mid, vsl))
xdlow mid mid vsl vsl vfstack
xdhigh vf vf mid mid vfstack

* supplies and controls
vdda vdda 0 {vdd}
ibias ref ibias 0.5u
vboost boost 0 0
vboostb boostb 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* terminals, driven differentially about the common mode
vcm cm 0 1.65
vdiff diff 0 0
e1 n1 cm diff 0 0.5
e2 n2 cm diff 0 -0.5
* dac4 high, dac5 low: the normal range of codes 16 and over
xdut n1 n2 vf vsl ibias boost boostb pd pdb vdda 0 vdda 0 kakri_fres

* KLU, the sparse solver for this size of matrix (not for .noise, which it breaks)
.options klu

.control
save all @m.xdut.xm1_8.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xm1_8.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xdut.xm4_8.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xm4_8.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let offset = 0
let worst = 0
let margin = 10
let boost_offset = 0
let boost_step = 0
let ratio_low = 10
let ratio_high = 0
let vddv = 0
let zeros = vector(3)
let zero = 0
let change = 0
let rnorm = 0
let rn = 0
let rb = 0
let r = 0
let ratio = 0
let supply = 0
let vfnom = 0
set step = 0.01

* normal sweeps, then the same boosted on a coarser grid
* Boosted, R halves, so an equal offset voltage needs twice the current. The step
* that the end of boost leaves at a terminal is therefore the normal zero current
* less half the boosted one.
foreach boosted 0 1
  if $boosted = 1
    let vddv = v(vdda)[0]
    alter vboost dc = $&vddv
    alter vboostb dc = 0
    set step = 0.05
  end
  let k = 0
  foreach cm 1.45 1.65 1.85
    alter vcm dc = $cm
    dc vdiff -0.4 0.4 $step
    let x = v(n1) - v(n2)
    let y = -i(e1)
    let mid = floor(length(x)/2)
    let m1 = @m.xdut.xm1_8.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xm1_8.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let m4 = @m.xdut.xm4_8.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xm4_8.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    if vecmin(m1) < margin
      let margin = vecmin(m1)
    end
    if vecmin(m4) < margin
      let margin = vecmin(m4)
    end
    if $boosted = 0
      let mx = mean(x)
      let my = mean(y)
      let slope = (mean(x*y) - mx*my) / (mean(x*x) - mx*mx)
      let fit = my + slope*(x - mx)
      let dev = 100 * vecmax(abs(y - fit)) / vecmax(abs(y))
      if dev > worst
        let worst = dev
      end
      if abs(y[mid]) > offset
        let offset = abs(y[mid])
      end
      let zero = y[mid]
      let zeros[k] = zero
      echo "cm $cm: slope $&slope, deviation $&dev %, zero current $&zero"
    else
      if abs(y[mid]) > boost_offset
        let boost_offset = abs(y[mid])
      end
      let zero = y[mid]
      let change = abs(zero/2 - zeros[k])
      if change > boost_step
        let boost_step = change
      end
      echo "cm $cm boosted: zero current $&zero, change $&change"
    end
    let k = k + 1
  end
end

* small-signal R, normal and boosted, with both terminals at the ends and the middle of the range
alter vboost dc = 0
let vddv = v(vdda)[0]
alter vboostb dc = $&vddv
alter vcm dc = 1.65
dc vdiff -0.01 0.01 0.01
let rnorm = -0.02 / (i(e1)[2] - i(e1)[0])
let supply = -i(vdda)[1]
let vfnom = v(vf)[1]
foreach cm 1.25 1.65 2.05
  alter vboost dc = 0
  alter vboostb dc = $&vddv
  alter vcm dc = $cm
  dc vdiff -0.01 0.01 0.01
  let rn = -0.02 / (i(e1)[2] - i(e1)[0])
  alter vboost dc = $&vddv
  alter vboostb dc = 0
  dc vdiff -0.01 0.01 0.01
  let rb = -0.02 / (i(e1)[2] - i(e1)[0])
  let r = rn / rb
  if r < ratio_low
    let ratio_low = r
  end
  if r > ratio_high
    let ratio_high = r
  end
  if $cm = 1.65
    let ratio = r
  end
  echo "terminals at $cm: R $&rn normal, $&rb boosted, ratio $&r"
end

let r_mohm = rnorm / 1e6
let offset_na = offset * 1e9
let supply_ua = supply * 1e6
let margin_mv = margin * 1e3
let boost_offset_na = boost_offset * 1e9
let boost_step_na = boost_step * 1e9
echo "fres_vf_v = $&vfnom"
echo "fres_r_mohm = $&r_mohm"
echo "fres_offset_na = $&offset_na"
echo "fres_nonlinearity_pct = $&worst"
echo "fres_boost_ratio = $&ratio"
echo "fres_boost_ratio_low = $&ratio_low"
echo "fres_boost_ratio_high = $&ratio_high"
echo "fres_boost_offset_na = $&boost_offset_na"
echo "fres_boost_step_na = $&boost_step_na"
echo "fres_vf_margin_mv = $&margin_mv"
echo "fres_supply_ua = $&supply_ua"
.endc
.end
