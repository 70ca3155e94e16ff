# Cutoff at the lowest supply

## What fails

The trim code is chosen at 27 C and 3.3 V and then held over supply and
temperature. At 3.0 V the VF generator's output can rise only to about
vdda - 0.1 V = 2.9 V, at every temperature. A part whose trim put VF above
2.9 V therefore loses S, and with it cutoff, when the supply drops to 3.0 V.
The locked corners try 3.0 V only at -40 C, where S is smallest, so the
project row `cutoff_low_supply` judges the cutoff at 3.0 V and 27 C and
105 C at each corner's process and passives. Since the pump (attempt 2) the
figure comes from the step bench, because an operating point never sees the
pumped rail.

Cutoff after trim, from the trim bench at 3.0 V in the sign-off run of commit fd2ca03 (`make test` in a clean clone, 2026-12-24). The limit is 3600 to 4400 Hz.

| Process and passives | 27 C | 105 C |
|---|---|---|
| tt | 3989 Hz | 3405 Hz |
| ss, passives high (ss_cold) | 3629 Hz | 2890 Hz |
| ff, passives low (ff_hot) | 3865 Hz | 3664 Hz |

## Why it is hard

VF = 2VT + S, and S must stay near 1.3 V at typical so the `vf` devices
conduct over the whole 0.8 Vpp swing (their overdrive at a 2.05 V terminal is
S + VT - 2.05 V). At 105 C the resistor devices' β is about 35% lower, so S
must rise by the same share to hold R, while VT falls by only about 0.1 V.
A typical part then needs VF near 3.15 V, and a slow part with high passives
more. Neither sizing nor the trim table can change this, since the trimmed S
is 1/(β R) whatever the code.

## Attempts

1. Analysis above, and the rows at 3.0 V run on the first whole circuit
   (figures in the table). Not met at 105 C at tt and ss.

2. The VF generator runs from `vfh`, which `kakri_pump` lifts to about
   `vdda` + 0.87 `vddl` from the clock (design note VF rail). A clock-presence
   detector releases `vfh` to `vdda` while the clock is stopped, so every
   operating point is a real state of the product, and the step bench judges
   the cases that need the pump: it trims the part, runs it with the clock,
   steps `vin` by 50 mV and fits a biquad to the step. The fold of the
   resistor was moved closer to `vdda` at the same time (design note Floating
   resistor), so the `vf` devices stay saturated at the higher VF.

With the pump, the step bench (`signoff sim signoff/kakri.toml step --at vdd=3.0 --at temp=105`,
one run at each corner's process, commit of this note) gave 3895 Hz at ss with the passives high
(VF generator margin 726 mV, `vf`-device drain margin 121 mV) and 3993 Hz at tt (1167 mV and 304 mV),
against 2890 Hz and 3405 Hz before. The runs at 27 C and at ff were not made outside the sign-off run.
Note that the AC cutoff of the same runs (2896 Hz and 3415 Hz) is that of the released state with the
clock stopped, so the step bench's agreement with AC is judged at tt, 3.3 V only, where VF is under the
static cap.

Those figures include about 5% that the running part gained over the trim at tt, because the VF
generator's DAC current followed `vfh`. With the DAC cascoded (design note VF rail) the step bench
gives 3847.8 Hz at tt and 3788.8 Hz at ss with the passives high at 3.0 V and 105 C, and 4007.9 Hz
and 3985.1 Hz at 27 C, each from `signoff sim signoff/kakri.toml step` at that corner.
