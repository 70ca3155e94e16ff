"""Types out ip/kakri_vfgen.spice, whose DAC and mirror units repeat."""

from pathlib import Path


def device(kind, width, length):
    """A kit device with the junction areas of one finger."""
    return (f"sky130_fd_pr__{kind}_g5v0d10v5 w={width} l={length} ad={width * 0.29:.4g} as={width * 0.29:.4g} "
            f"pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}")


def n(width, length):
    return device("nfet", width, length)


def p(width, length):
    return device("pfet", width, length)


lines = []
add = lines.append
add("* KAKRI VF generator")
add("* Typed out by ip/kakri_vfgen.py: edit the script, not this file.\n")
add("* resistor-core stack, tapped after its second and fourth device from the drain")
add(".subckt kakri_vfgen_stack d g s b m2 m4")
nodes=['d','n1','m2','n3','m4','n5','n6','n7','s']
for i in range(8):
    add(f"xm{i+1} {nodes[i]} g {nodes[i+1]} b {n(1.6,20)}")
add(".ends\n")
add("* vdda to vfh level shifter, out follows in")
add(".subckt kakri_vfgen_lift in inb out outb vfh vss")
add(f"xn1 outb in vss vss {n(1, 0.5)}")
add(f"xn2 out inb vss vss {n(1, 0.5)}")
add(f"xp1 out outb vfh vfh {p(1, 2)}")
add(f"xp2 outb out vfh vfh {p(1, 2)}")
add(".ends\n")
add(".subckt kakri_vfgen vf ibias dac0 dac1 dac2 dac3 dac4 dac5 boost boostb run runb pd pdb vfh vdda vss\n")
add("* ibias input, 15 units of 1/4, 34 nA each at tt")
add("* The mirrors here are 4 um long, not 20: VF noise reaches the output only through\n* the signal, and a short input charges quickly from the bias line.")
for i in range(15):
    add(f"xin{i+1} ibias ibias vss vss {n(1,4)}")
add("")
add("* DAC reference, 80 PMOS units on ten input units")
add("* fast drops 40 units, which doubles every DAC cell. pre drops 21 more, a little")
add("* over four times, because the short precharge stack reads about 1.5% low.")
for i in range(10):
    add(f"xrefn{i+1} refsink ibias vss vss {n(1,4)}")
add("* Cascode with its gate at vdda, so the sinks no longer see vfh through pref. Without")
add("* it the reference moved 1.6% between the released and the pumped rail.")
add(f"xrefk pref vdda refsink vss {n(2,1)}")
for i in range(19):
    add(f"xrefa{i+1} pref pref vfh vfh {p(0.5,4)}")
for i in range(21):
    add(f"xrefb{i+1} pref pref refpre vfh {p(0.5,4)}")
for i in range(40):
    add(f"xrefc{i+1} pref pref reffast vfh {p(0.5,4)}")
add(f"xrefsb refpre preh vfh vfh {p(1,0.5)}")
add(f"xrefsc reffast fasth vfh vfh {p(1,0.5)}")
add("")
add("* DAC, fixed 16 units plus dac[5:0], 4.2 nA a unit at tt")
add("* Units of 0.5/4: small gate area, so pref settles in a few microseconds.")
for i in range(16):
    add(f"xfix{i+1} dacsum pref vfh vfh {p(0.5,4)}")
for b in range(6):
    for i in range(2**b):
        add(f"xb{b}u{i+1} dacsum pref bit{b} vfh {p(0.5,4)}")
for b in range(6):
    add(f"xb{b}sw bit{b} dach{b} vfh vfh {p(1,0.5)}")
add("")
add("* DAC cascode")
add("* It holds the units at about 0.2 V whatever vfh is. Straight onto top they saw 0.4 V")
add("* with vfh released to vdda and 1.8 V with the pump running, and their current, so VF,")
add("* depended on which state the part was in (9% and 60 mV at tt).")
add("* 8/1, wide enough to cost under 10 mV of the static cap at code 63")
add(f"xcas top pcas dacsum vfh {p(8,1)}")
add("* 0.5/20 on one input unit, about 1.2 V under vfh")
add(f"xcasd pcas pcas vfh vfh {p(0.5,20)}")
add(f"xcasi pcas ibias vss vss {n(1,4)}")
add("")
add("* VF diodes, exact copies of the resistor stacks")
add("* The upper stack sits in its own p-well with body at mid. fast shorts the lower")
add("* four devices of each stack, as boost does in the resistors. While run is low, pre")
add("* shorts two more at four times the current, to charge the gates quickly.")
add("xlow mid mid vss vss low2 low4 kakri_vfgen_stack")
add("xup top top mid mid up2 up4 kakri_vfgen_stack")
add(f"xlowf low4 fast vss vss {n(1,0.5)}")
add(f"xlowp low2 pre vss vss {n(1,0.5)}")
add(f"xupf up4 fast mid mid {n(1,0.5)}")
add(f"xupp up2 pre mid mid {n(1,0.5)}")
add("")
add("* level shifters, isolated p-wells")
add("* Both inputs are shifted down by one VGS so that the NMOS pair keeps its drain")
add("* headroom with VF near the top of its range.")
add(f"xsha vfh top sa sa {n(2,4)}")
add(f"xshb vfh out sb sb {n(2,4)}")
add(f"xsha_i sa ibias vss vss {n(4,4)}")
add(f"xshb_i sb ibias vss vss {n(4,4)}")
add("")
add("* first stage")
add(f"xp1 d1 sb tail tail {n(4,2)}")
add(f"xp2 o1 sa tail tail {n(4,2)}")
add(f"xtail tail ibias vss vss {n(8,4)}")
add("* three times the tail while run is low, for slew into the precharge load")
add(f"xtailp tail ibias tailsw vss {n(16,4)}")
add(f"xtails tailsw pre vss vss {n(2,0.5)}")
add(f"xl1 d1 d1 vfh vfh {p(2,4)}")
add(f"xl2 o1 d1 vfh vfh {p(2,4)}")
add("")
add("* output stage, 40/1 in weak inversion to come within 0.1 V of its supply")
add(f"xout out o1 vfh vfh {p(40,1)}")
add(f"xsink out ibias vss vss {n(12,4)}")
add("* Cc, 0.3 pF: the output slews at tail/Cc during precharge")
add("xcc o1 out sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2")
add("")
add("* noise filter, 1 MOhm and 5 pF on top of the gate load")
add("* While run is low all but 20 kOhm is shorted to precharge vf.")
add("xrf1 out rm vss sky130_fd_pr__res_high_po_0p35 l=980")
add("xrf2 rm vf vss sky130_fd_pr__res_high_po_0p35 l=20")
add(f"xpre out runh rm vfh {p(4,0.5)}")
add("xcf vf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50")
add("")
add("* dac inverters, fast = boost | runb, pre = runb")
for b in range(6):
    add(f"xi{b}p dacb{b} dac{b} vdda vdda {p(1,0.5)}")
    add(f"xi{b}n dacb{b} dac{b} vss vss {n(1,0.5)}")
add(f"xf1p fo boost vdda vdda {p(2,0.5)}")
add(f"xf2p fastb runb fo vdda {p(2,0.5)}")
add(f"xf1n fastb boost vss vss {n(1,0.5)}")
add(f"xf2n fastb runb vss vss {n(1,0.5)}")
add(f"xf3p fast fastb vdda vdda {p(1,0.5)}")
add(f"xf3n fast fastb vss vss {n(1,0.5)}")
add(f"xp1p pre run vdda vdda {p(1,0.5)}")
add(f"xp1n pre run vss vss {n(1,0.5)}")

add("")
add("* gate drive on vfh for the switches whose sources sit there")
for b in range(6):
    add(f"xlift{b} dacb{b} dac{b} dach{b} dachb{b} vfh vss kakri_vfgen_lift")
add("xliftf fast fastb fasth fasthb vfh vss kakri_vfgen_lift")
add("xliftp pre run preh runh vfh vss kakri_vfgen_lift")
add("xliftd pdb pd pdbh pdh vfh vss kakri_vfgen_lift")

add("")
add("* power-down")
add(f"xoff1 ibias pd vss vss {n(1,0.5)}")
add(f"xoff2 pref pdbh vfh vfh {p(1,0.5)}")
add(f"xoff3 top pd vss vss {n(1,0.5)}")
add(f"xoff4 mid pd vss vss {n(1,0.5)}")
add(f"xoff5 d1 pdbh vfh vfh {p(1,0.5)}")
add(f"xoff6 o1 pdbh vfh vfh {p(1,0.5)}")
add(f"xoff7 out pd vss vss {n(1,0.5)}")
add(f"xoff8 vf pd vss vss {n(1,0.5)}")
add(".ends")
Path(__file__).with_suffix(".spice").write_text("\n".join(lines) + "\n")
