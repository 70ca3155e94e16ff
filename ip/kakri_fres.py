"""Types out ip/kakri_fres.spice, whose stacks and mirrors repeat."""

import sys
from pathlib import Path

P = dict(
    wpm=3, lpm=20, kpm=2,   # pmos mirrors of the vss devices, 2 in series
    wnm=1, lnm=20, knm=3,   # nmos mirrors of the vss devices, 3 in series
    wpf=20, lpf=20, kpf=1,  # folded source, low vdsat for the fold at 0.3 V
    wnf=1.2, lnf=20,        # fold sinks
    wnd=4, lnd=20, ks=4,    # ibias diode, 4 in series
    kse=8,                  # fold sinks, 1/8 of ibias
    wcf=1, lcf=20, kbf=3,   # vcf diode and its sink
    wcg=4, lcg=6,           # fold common gate, a quarter of the copy cascode
    wcc=48,                 # fold copy cascode, wide so that y stays at or below x
    wpr=1.5,                # pb reference diode
    wpc=12, lpc=6,          # pmos cascodes, large for matching
    wnc=6, lnc=6,           # nmos cascodes, large for matching
    kcn=9, wcn=3,           # vcn stack, six times the current of 16 x 1/20 at the same vcn
    kcp=5, wcp=1,           # vcp stack, long so that the pmos mirrors stay saturated at 0.6 uA
    kbq=3, wne=1,
    nbp=6,                  # parallel vcp and vcn branches, 1 uA at tt
    nbf=3,                  # parallel vcf branches, 0.5 uA at tt
    wsa=1, lsa=2,           # fold start-up sense
    wsm=1, lsm=1,           # fold start-up mirror, 1:2
)


def mos(name, d, g, s, b, typ, w, l, nf=None):
    t = 'sky130_fd_pr__nfet_g5v0d10v5' if typ == 'n' else 'sky130_fd_pr__pfet_g5v0d10v5'
    w = float(w); l = float(l)
    ad = round(w * 0.29, 4); pp = round(2 * (w + 0.29), 4)
    return f"{name} {d} {g} {s} {b} {t} w={w:g} l={l:g} ad={ad:g} as={ad:g} pd={pp:g} ps={pp:g}"

def dev(name, d, g, s, b, typ, w, l, k):
    if k == 1:
        return [mos(name, d, g, s, b, typ, w, l)]
    lines, _ = stack(name[1:], d, g, s, b, k, typ, w, l)
    return lines

def stack(prefix, d, g, s, b, n, typ, w, l):
    """n series devices, drain d at top, source s at bottom; returns lines, node names bottom..top"""
    nodes = [s] + [f"{prefix}_{i}" for i in range(1, n)] + [d]
    out = []
    for i in range(n, 0, -1):
        out.append(mos(f"x{prefix}_{i}", nodes[i], g, nodes[i-1], b, typ, w, l))
    return out, nodes

def boost_gate(node, group, typ):
    """Gate of a group of boost legs: on its mirror node while boosted, at the rail otherwise."""
    if typ == 'p':
        return [mos(f"xw{group}", node, "boostb", group, "vdda", 'p', 1, 0.5),
                mos(f"xz{group}", group, "park_p", "vdda", "vdda", 'p', 1, 0.5)]
    return [mos(f"xw{group}", node, "boost", group, "vss", 'n', 1, 0.5),
            mos(f"xz{group}", group, "park_n", "vss", "vss", 'n', 1, 0.5)]

OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_suffix(".spice")

L = []
L.append("* linearised MOS floating resistor")
L.append("* Typed out by ip/kakri_fres.py: edit the script, not this file.")
L.append(".subckt kakri_fres n1 n2 vf vsl ibias boost boostb pd pdb dac4 dac5 vdda vss")
L.append("")
def range_switch(name, a, b, well):
    """Transmission gate that shorts an extension device unless the code is under 16."""
    return [mos(f"{name}n4", a, "dac4", b, well, 'n', 2, 0.5),
            mos(f"{name}n5", a, "dac5", b, well, 'n', 2, 0.5),
            mos(f"{name}p4", a, "dac4b", b, "vdda", 'p', 2, 0.5),
            mos(f"{name}p5", a, "dac5b", b, "vdda", 'p', 2, 0.5)]

heads = {"m1": ["* square-law stacks, equal to the VF generator's diodes",
                 "* m1 and m4 each sit in an isolated p-well tied to the stack source",
                 "* boost shorts the lower half of every stack, through a transmission gate",
                 "* on the vf stacks, whose switch sources follow the signal",
                 "* Codes under 16, which fast parts trim to, open the range switches. The two",
                 "* 11.2 um extensions then lengthen the stack 1.14 times while the VF generator's",
                 "* reference rises 1.3 times, so R holds and the window widens where it is",
                 "* narrowest. One sits in each half, so boost still shorts half the stack."],
         "m3": ["* m3 and m2 share one isolated p-well at vsl, the VF generator's stack bottom"]}
for name, d, g, s in (("m1", "x1", "vf", "n1"), ("m4", "x4", "vf", "n2"),
                      ("m3", "d3", "n1", "vsl"), ("m2", "d2", "n2", "vsl")):
    L += heads.get(name, [])
    order = [("8", d, f"{name}_7e", 20), ("et", f"{name}_7e", f"{name}_7", 11.2),
             ("7", f"{name}_7", f"{name}_6", 20), ("6", f"{name}_6", f"{name}_5", 20),
             ("5", f"{name}_5", f"{name}_4", 20), ("4", f"{name}_4", f"{name}_3", 20),
             ("3", f"{name}_3", f"{name}_2", 20), ("2", f"{name}_2", f"{name}_1e", 20),
             ("eb", f"{name}_1e", f"{name}_1", 11.2), ("1", f"{name}_1", s, 20)]
    for place, drain, source, length in order:
        L.append(mos(f"x{name}_{place}", drain, g, source, s, 'n', 1.6, length))
    L.append(mos(f"xs{name}", f"{name}_4", "boost", s, s, 'n', 1, 0.5))
    if g == "vf":
        L.append(mos(f"xs{name}p", f"{name}_4", "boostb", s, "vdda", 'p', 1, 0.5))
    L += range_switch(f"xr{name}t", f"{name}_7e", f"{name}_7", s)
    L += range_switch(f"xr{name}b", f"{name}_1e", f"{name}_1", s)
    L.append("")

L.append("* range lines")
L.append(mos("xd4p", "dac4b", "dac4", "vdda", "vdda", 'p', 1, 0.5))
L.append(mos("xd4n", "dac4b", "dac4", "vss", "vss", 'n', 1, 0.5))
L.append(mos("xd5p", "dac5b", "dac5", "vdda", "vdda", 'p', 1, 0.5))
L.append(mos("xd5n", "dac5b", "dac5", "vss", "vss", 'n', 1, 0.5))
L.append("")

# charge balance
L.append("* boost charge balance")
L.append("* As boost ends, the bypassed lower halves leave full inversion and the charge they")
L.append("* give back to the terminals depends on where the window sits. With the window on")
L.append("* vcm the vf halves win, and a terminal at 1.65 V loses some 60 to 90 fC. These gate")
L.append("* capacitors, inverted only while boosted, hand it back. Their channel swings from")
L.append("* vsl, so their charge counts from the same source as the vss halves'.")
L.append(mos("xbal1", "boostv", "n1", "boostv", "vsl", 'n', 1.6, 8))
L.append(mos("xbal2", "boostv", "n2", "boostv", "vsl", 'n', 1.6, 8))
L.append(mos("xbvp", "boostv", "boost", "vdda", "vdda", 'p', 1, 0.5))
L.append(mos("xbvn", "boostv", "boost", "vsl", "vsl", 'n', 1, 0.5))
L.append("")

# vss-device mirrors
L.append("* long series mirrors for low gm and flicker; cascodes large for matching")
L.append("* Boost doubles every mirror and fold with a parallel leg whose gate is switched,")
L.append("* so the mirror nodes keep their voltage. A mirror node that had to move would")
L.append("* leave its copies lagging and put about 0.14 pC on each terminal as boost ends.")
L.append("* Each leg has its own cascode. A shared one would carry twice the current while")
L.append("* boosted and take the headroom of the copies into a terminal near 2.05 V.")
for k, gate_terminal, far in (("3", "n1", "n2"), ("2", "n2", "n1")):
    L.append(f"* i{k} into {far} and out of {gate_terminal}")
    L += dev(f"xp{k}d", f"s{k}d", f"d{k}", "vdda", "vdda", 'p', P['wpm'], P['lpm'], P['kpm'])
    L.append(mos(f"xp{k}dc", f"d{k}", "vcp", f"s{k}d", "vdda", 'p', P['wpc'], P['lpc']))
    L += dev(f"xp{k}a", f"s{k}a", f"d{k}", "vdda", "vdda", 'p', P['wpm'], P['lpm'], P['kpm'])
    L.append(mos(f"xp{k}ac", far, "vcp", f"s{k}a", "vdda", 'p', P['wpc'], P['lpc']))
    L += dev(f"xp{k}b", f"s{k}b", f"d{k}", "vdda", "vdda", 'p', P['wpm'], P['lpm'], P['kpm'])
    L.append(mos(f"xp{k}bc", f"h{k}", "vcp", f"s{k}b", "vdda", 'p', P['wpc'], P['lpc']))
    for leg, top in (("d", f"d{k}"), ("a", far), ("b", f"h{k}")):
        L += dev(f"xp{k}{leg}x", f"s{k}{leg}x", f"d{k}x", "vdda", "vdda", 'p', P['wpm'], P['lpm'], P['kpm'])
        L.append(mos(f"xp{k}{leg}cx", top, "vcp", f"s{k}{leg}x", "vdda", 'p', P['wpc'], P['lpc']))
    L += boost_gate(f"d{k}", f"d{k}x", 'p')
    L.append(mos(f"xn{k}dc", f"h{k}", "vcn", f"t{k}d", "vss", 'n', P['wnc'], P['lnc']))
    lines, _ = stack(f"n{k}d", f"t{k}d", f"h{k}", "vss", "vss", P['knm'], 'n', P['wnm'], P['lnm'])
    L.extend(lines)
    L.append(mos(f"xn{k}oc", gate_terminal, "vcn", f"t{k}o", "vss", 'n', P['wnc'], P['lnc']))
    lines, _ = stack(f"n{k}o", f"t{k}o", f"h{k}", "vss", "vss", P['knm'], 'n', P['wnm'], P['lnm'])
    L.extend(lines)
    for leg, top in (("d", f"h{k}"), ("o", gate_terminal)):
        L.append(mos(f"xn{k}{leg}cx", top, "vcn", f"t{k}{leg}x", "vss", 'n', P['wnc'], P['lnc']))
        lines, _ = stack(f"n{k}{leg}x", f"t{k}{leg}x", f"h{k}x", "vss", "vss", P['knm'], 'n', P['wnm'], P['lnm'])
        L.extend(lines)
    L += boost_gate(f"h{k}", f"h{k}x", 'n')
    L.append("")

# regulated folds
L.append("* The common gate holds x 0.25 to 0.3 V below vdda, above VF - VT, and its drain g")
L.append("* drives the folded source until that carries i1 plus the small sink at g.")
L.append("* The copy cascode carries i1 as well as the sink current, so it is twelve times")
L.append("* as wide as the common gate. y then sits at or just below x over the swing and")
L.append("* the copy stays saturated at 1.2 uA (ss, 105 C, boosted, terminals at 1.25 V).")
L.append("* A copy, less a second equal sink, leaves the far terminal through an nmos")
L.append("* mirror. The loop has one high-impedance node (g), so it needs no compensation.")
for k, x, far in (("1", "x1", "n2"), ("4", "x4", "n1")):
    L.append(f"* i{k} out of {far}")
    L += dev(f"xf{k}", x, f"g{k}", "vdda", "vdda", 'p', P['wpf'], P['lpf'], P['kpf'])
    L.append(mos(f"xg{k}", f"g{k}", "vcf", x, "vdda", 'p', P['wcg'], P['lcg']))
    L += dev(f"xe{k}", f"g{k}", "ibias", "vss", "vss", 'n', P['wne'], P['lnf'], P['kse'])
    L += dev(f"xf{k}c", f"y{k}", f"g{k}", "vdda", "vdda", 'p', P['wpf'], P['lpf'], P['kpf'])
    L.append(mos(f"xf{k}cc", f"q{k}", "vcf", f"y{k}", "vdda", 'p', P['wcc'], P['lpc']))
    L += dev(f"xe{k}q", f"q{k}", "ibias", "vss", "vss", 'n', P['wne'], P['lnf'], P['kse'])
    L.append(mos(f"xq{k}dc", f"q{k}", "vcn", f"r{k}d", "vss", 'n', P['wnc'], P['lnc']))
    L += dev(f"xq{k}d", f"r{k}d", f"q{k}", "vss", "vss", 'n', P['wnm'], P['lnm'], P['knm'])
    L.append(mos(f"xq{k}oc", far, "vcn", f"r{k}o", "vss", 'n', P['wnc'], P['lnc']))
    L += dev(f"xq{k}o", f"r{k}o", f"q{k}", "vss", "vss", 'n', P['wnm'], P['lnm'], P['knm'])
    L.append(f"* boost legs of i{k}")
    L += dev(f"xf{k}x", x, f"g{k}x", "vdda", "vdda", 'p', P['wpf'], P['lpf'], P['kpf'])
    L += dev(f"xf{k}cx", f"y{k}x", f"g{k}x", "vdda", "vdda", 'p', P['wpf'], P['lpf'], P['kpf'])
    L.append(mos(f"xf{k}ccx", f"q{k}", "vcf", f"y{k}x", "vdda", 'p', P['wcc'], P['lpc']))
    L += dev(f"xe{k}x", f"g{k}", "ibiasx", "vss", "vss", 'n', P['wne'], P['lnf'], P['kse'])
    L += dev(f"xe{k}qx", f"q{k}", "ibiasx", "vss", "vss", 'n', P['wne'], P['lnf'], P['kse'])
    L.append(mos(f"xq{k}dcx", f"q{k}", "vcn", f"r{k}dx", "vss", 'n', P['wnc'], P['lnc']))
    L += dev(f"xq{k}dx", f"r{k}dx", f"q{k}x", "vss", "vss", 'n', P['wnm'], P['lnm'], P['knm'])
    L.append(mos(f"xq{k}ocx", far, "vcn", f"r{k}ox", "vss", 'n', P['wnc'], P['lnc']))
    L += dev(f"xq{k}ox", f"r{k}ox", f"q{k}x", "vss", "vss", 'n', P['wnm'], P['lnm'], P['knm'])
    L.append(mos(f"xg{k}x", f"g{k}", "vcfx", x, "vdda", 'p', P['wcg'], P['lcg']))
    L += boost_gate(f"g{k}", f"g{k}x", 'p')
    L += boost_gate(f"q{k}", f"q{k}x", 'n')
    L.append(f"* start-up pull-down of g{k}, armed only while boosted")
    L.append(mos(f"xu{k}p", f"u{k}", "boostb", "vdda", "vdda", 'p', P['wsa'], P['lsa']))
    L.append(mos(f"xu{k}s", f"k{k}", x, f"u{k}", "vdda", 'p', P['wsa'], P['lsa']))
    L.append(mos(f"xu{k}d", f"k{k}", f"k{k}", "vss", "vss", 'n', P['wsm'], P['lsm']))
    L.append(mos(f"xu{k}o", f"g{k}", f"k{k}", "vss", "vss", 'n', 2 * P['wsm'], P['lsm']))
    L.append(mos(f"xu{k}z", f"k{k}", "park_n", "vss", "vss", 'n', 1, 0.5))
    L.append("")

L.append("* ibias diode, and the gate of the boost legs of the fold sinks")
L += dev("xbd", "ibias", "ibias", "vss", "vss", 'n', P['wnd'], P['lnd'], P['ks'])
L += boost_gate("ibias", "ibiasx", 'n')
L.append("")
L.append("* vcn")
L.append("* The bias branches run at several times the current their voltages need, as")
L.append("* parallel copies of unit stacks, so vcp, vcn and vcf reach their levels before")
L.append("* run rises at ss_cold. Wider devices would shift them by their width bin.")
for j in range(P['nbp']):
    lines, _ = stack(f"bn{j}", "vcn", "vcp", "vdda", "vdda", P['kcp'], 'p', P['wcp'], 20)
    L += lines
lines, _ = stack("cn", "vcn", "vcn", "vss", "vss", P['kcn'], 'n', P['wcn'], 20)
L += lines
L.append("")
L.append("* vcf, for the fold common gates and copy cascodes")
L.append("* One diode drop below vdda, less the common gate's own, sets x1 and x4. The")
L.append("* difference grows when hot, where the fold current and VF (3.45 V at ss, 3.0 V)")
L.append("* are largest.")
for j in range(P['nbf']):
    L.append(mos(f"xcf{j}", "vcf", "vcf", "vdda", "vdda", 'p', P['wcf'], P['lcf']))
    lines, _ = stack(f"bf{j}", "vcf", "ibias", "vss", "vss", P['kbf'], 'n', 1, 20)
    L += lines
L.append("* The boost sinks double the current at g1 and g4, so a second common gate joins")
L.append("* while boosted. x1 and x4 then stay where they are, as the fold copies do.")
L += boost_gate("vcf", "vcfx", 'p')
L.append("")
L.append("* vcp")
for j in range(P['nbp']):
    lines, _ = stack(f"bq{j}", "vcp", "ibias", "vss", "vss", P['kbq'], 'n', 1, 20)
    L += lines
    lines, _ = stack(f"cp{j}", "vcp", "vcp", "vdda", "vdda", P['kcp'], 'p', P['wcp'], 20)
    L += lines
L.append("")
L.append("* parking of the boost legs")
L.append("* The pass switch of a leg group and its parking switch take their gates from one")
L.append("* line, the parking switch through an inverter, so they break before they make")
L.append("* on either edge. The shifter's boost and boostb overlap by a nanosecond or two,")
L.append("* which is enough for switches on both lines to drain 0.1 pC from a mirror node.")
L.append(mos("xparkn_n", "park_n", "boost", "vss", "vss", 'n', 1, 0.5))
L.append(mos("xparkn_p", "park_n", "boost", "vdda", "vdda", 'p', 2, 0.5))
L.append(mos("xparkp_n", "park_p", "boostb", "vss", "vss", 'n', 1, 0.5))
L.append(mos("xparkp_p", "park_p", "boostb", "vdda", "vdda", 'p', 2, 0.5))
L.append("")
L.append("* power down")
L.append("* Every branch from vdda runs through a PMOS gated by g1, g4, vcp or a parked")
L.append("* leg gate, so pulling those to vdda cuts the block even though n1 and n2 stay")
L.append("* clamped at vcm. Boost is low while pd is high, so every leg stays parked.")
L.append(mos("xoff1", "ibias", "pd", "vss", "vss", 'n', 1, 0.5))
L.append(mos("xoff2", "vcn", "pd", "vss", "vss", 'n', 1, 0.5))
L.append(mos("xoff3", "g1", "pdb", "vdda", "vdda", 'p', 1, 0.5))
L.append(mos("xoff5", "g4", "pdb", "vdda", "vdda", 'p', 1, 0.5))
L.append(mos("xoff4", "vcp", "pdb", "vdda", "vdda", 'p', 1, 0.5))
L.append(mos("xoff6", "vcf", "pdb", "vdda", "vdda", 'p', 1, 0.5))
L.append(".ends")
OUT.write_text("\n".join(L) + "\n")
