"""Trim search, then cutoff (or, with --noise, output noise) at one corner.

The code is chosen at 27 C and 3.3 V at the corner's process and passives, as on
the tester, then the filter is simulated at the corner itself with that code.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import measure
import trim_table

TARGET_HZ = 4000.0
REPORTED = re.compile(r"^(out_dc_trimmed|out_dc_untrimmed|noise_uvrms) = |error|abort|too small|singular", re.I)
ROOT = Path(__file__).resolve().parents[1]

CIRCUIT = """
* supplies and references
vvdda vdda 0 {{vdd}}
vvddl vddl 0 {{vddl}}
vvcm vcm_source 0 1.65
rvcm vcm_source vcm 100

* input through its source impedance
vsig sig 0 dc 1.65 ac 1
rsig sig vin 1k
cout out 0 5p

* static sequencer levels: enabled, running, not boosted
ven en 0 {{vddl}}
* clock stopped: the pump's released state, vfh at vdda
vclk clk 0 0
vrun run_l 0 {{vddl}}
vboost boost_l 0 0
{dac_sources}
xdut vin vcm out en clk run_l boost_l dac_l0 dac_l1 dac_l2 dac_l3 dac_l4 dac_l5 bias_ok_l por_l vdda vddl 0 kakri_analog
"""


def dac_lines(code, prefix):
    return [f"{prefix}vdac{bit} dac_l{bit} 0 {'{vddl}' if level else '0'}" for bit, level in enumerate(trim_table.bits(code))]


def operating_point_lines(code, name):
    lines = [f"alter vdac{bit} dc = {'$&vddl_volts' if level else '0'}" for bit, level in enumerate(trim_table.bits(code))]
    return lines + ["op", f"let out_dc_{name} = v(out)", f'echo "out_dc_{name} = $&out_dc_{name}"']


def sweep_lines(code, name):
    return operating_point_lines(code, name) + ["ac dec 40 100 100k", "let gain = mag(v(out))", f"wrdata {name}.txt gain"]


def noise_lines(code, name):
    return operating_point_lines(code, name) + [
        "noise v(out) vsig dec 20 20 20k", "setplot noise2", "let noise_uvrms = onoise_total*1e6",
        'echo "noise_uvrms = $&noise_uvrms"']


def deck(header, netlist, runs, title):
    """One ngspice session: runs is a list of (code, name, lines for that code)."""
    body = [f"* {title}", f".include {header}", f".include {netlist}", f".include {ROOT / 'ip' / 'kakri_analog.spice'}",
            CIRCUIT.format(dac_sources="\n".join(dac_lines(runs[0][0], ""))),
            ".control", "let vddl_volts = @vvddl[dc]"]
    for code, name, lines in runs:
        body += lines(code, name)
    body += [".endc", ".end"]
    return "\n".join(body) + "\n"


def at_trim_conditions(header_text):
    """The corner's header moved to 27 C and 3.3 V; process and passives stay."""
    text, count = re.subn(r"(?m)^\.temp .*$", ".temp 27", header_text)
    text, more = re.subn(r"(?m)^\.param vdd=.*$", ".param vdd=3.3", text)
    text = re.sub(r"(?m)^\.param vddl=.*$", ".param vddl=1.8", text)
    if count != 1 or more != 1:
        raise measure.MeasureError("the header has no single .temp and .param vdd line to move")
    return text


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    for line in (done.stdout + done.stderr).splitlines():
        if REPORTED.search(line):
            print(line)
    if done.returncode != 0:
        raise measure.MeasureError(f"ngspice failed on {path}")


def cutoff(folder, name):
    columns = measure.read_columns(folder / f"{name}.txt", ["gain"])
    return columns["scale"], columns["gain"], measure.cutoff_hz(columns["scale"], columns["gain"])


def search(folder, header, netlist, table):
    """The trim entry whose cutoff at 27 C and 3.3 V lies nearest 4.0 kHz, and that cutoff."""
    search_header = folder / "header_trim.spice"
    search_header.write_text(at_trim_conditions(header.read_text()))
    entries = [(code, f"search{index}", sweep_lines) for index, code in enumerate(table)]
    simulate(folder, "search", deck(search_header, netlist, entries, "trim search at 27 C, 3.3 V"))
    found = [cutoff(folder, name)[2] for _, name, _ in entries]
    print("search at 27 C, 3.3 V: " + ", ".join(f"trim {index} {value:.1f} Hz" for index, value in enumerate(found)))
    best = min(range(len(table)), key=lambda index: abs(found[index] / TARGET_HZ - 1))
    return best, found[best]


def main(noise=False):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    table = trim_table.read()
    best, found = search(folder, header, netlist, table)

    print(f"trim = {best}")
    print(f"code = {table[best]}")
    if noise:
        simulate(folder, "noise", deck(header, netlist, [(table[best], "trimmed", noise_lines)], "noise at the corner"))
        return 0

    checks = [(table[best], "trimmed", sweep_lines), (table[trim_table.MIDDLE], "untrimmed", sweep_lines)]
    simulate(folder, "corner", deck(header, netlist, checks, "cutoff at the corner"))
    frequency, gain, trimmed = cutoff(folder, "trimmed")
    untrimmed = cutoff(folder, "untrimmed")[2]
    print(f"cutoff_hz = {trimmed:.1f}")
    print(f"atten_40k_db = {measure.attenuation_db(frequency, gain, 40e3):.2f}")
    print(f"untrimmed_hz = {untrimmed:.1f}")
    print(f"search_cutoff_hz = {found:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(noise="--noise" in sys.argv[1:]))
    except (measure.MeasureError, trim_table.TableError) as error:
        print(f"error: trim: {error}")
        sys.exit(1)
