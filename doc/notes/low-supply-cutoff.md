# Cutoff at the lowest supply

## What fails

The trim code is chosen at 27 C and 3.3 V and then held over supply and
temperature. At 3.0 V the VF generator's output can rise only to about
vdda - 0.1 V = 2.9 V, at every temperature. A part whose trim put VF above
2.9 V therefore loses S, and with it cutoff, when the supply drops to 3.0 V.
The locked corners try 3.0 V only at -40 C, where S is smallest, so the
project row `cutoff_low_supply` repeats the trim bench at 3.0 V and 27 C and
105 C at each corner's process and passives.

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

Options not yet tried: a VF rail above `vdda` that still has a DC operating
point (a clocked lift has none, which rules out the simple charge pump), and
native devices for the `vss`-referenced stacks, whose source is at `vss` so
their body effect does not matter. With equal β the square terms still
cancel for unequal thresholds, and S becomes VF - VT(vf) - VT(native), about
0.7 V lower VF. The open question there is β matching between the two device
kinds over corners, which sets HD2.
