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
.param ivf = 0.160u
vref ref 0 {vdd}
ivf ref vf {ivf}
xdlow mid mid 0 0 vfstack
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
xdut n1 n2 vf ibias boost boostb pd pdb vdda 0 kakri_fres

.control
let offset = 0
let worst = 0
let rnorm = 0
let rboost = 0
let supply = 0
let vfnom = 0
let vddv = 0

foreach cm 1.45 1.65 1.85
  alter vcm dc = $cm
  dc vdiff -0.4 0.4 0.01
  let x = v(n1) - v(n2)
  let y = -i(e1)
  let mx = mean(x)
  let my = mean(y)
  let slope = (mean(x*y) - mx*my) / (mean(x*x) - mx*mx)
  let fit = my + slope*(x - mx)
  let dev = 100 * vecmax(abs(y - fit)) / vecmax(abs(y))
  if dev > worst
    let worst = dev
  end
  if abs(y[40]) > offset
    let offset = abs(y[40])
  end
  echo "cm $cm: slope $&slope, deviation $&dev %"
end

* small-signal R at 1.65 V, normal and boosted
alter vcm dc = 1.65
dc vdiff -0.01 0.01 0.01
let rnorm = -0.02 / (i(e1)[2] - i(e1)[0])
let supply = -i(vdda)[1]
let vfnom = v(vf)[1]
let vddv = v(vdda)[1]
alter vboost dc = $&vddv
alter vboostb dc = 0
dc vdiff -0.01 0.01 0.01
let rboost = -0.02 / (i(e1)[2] - i(e1)[0])

let r_mohm = rnorm / 1e6
let offset_na = offset * 1e9
let ratio = rnorm / rboost
let supply_ua = supply * 1e6
echo "fres_vf_v = $&vfnom"
echo "fres_r_mohm = $&r_mohm"
echo "fres_offset_na = $&offset_na"
echo "fres_nonlinearity_pct = $&worst"
echo "fres_boost_ratio = $&ratio"
echo "fres_supply_ua = $&supply_ua"
.endc
.end
