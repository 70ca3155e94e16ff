"""Trim search, then cutoff (or, with --noise, output noise, or with --region, the resistors'
device regions and the static transfer) at one corner.

The code is chosen at 27 C and 3.3 V at the corner's process and passives, as on
the tester, then the filter is simulated at the corner itself with that code.
"""

import functools
import math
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

# A failed operating point falls back to a transient one without an error, so its notes count as a failure.
FAILED = re.compile(r"error|abort|too small|singular|source stepping failed|transient op", re.I)

# static input levels: the ends of the input range, then the pair that gives the DC gain
RANGE_ENDS = (1.25, 2.05)
GAIN_LEVELS = (1.40, 1.90)
COMMON_MODE = 1.65
CORE_DEVICES = [f"xr{resistor}.xm{stack}_{place}" for resistor in (1, 2, 3) for stack in (1, 2, 3, 4) for place in range(1, 9)]

# Each stack of eight acts as one long device. Its overdrive is that of the source-end device,
# and only its drain-end device saturates, the seven below being in triode by design. The
# devices in between sit near pinch-off toward the drain and say nothing of the stack.
SOURCE_END_DEVICES = [device for device in CORE_DEVICES if device.endswith("_1")]
DRAIN_END_DEVICES = [device for device in CORE_DEVICES if device.endswith("_8")]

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


def code_lines(code):
    return [f"alter vdac{bit} dc = {'$&vddl_volts' if level else '0'}" for bit, level in enumerate(trim_table.bits(code))]


def operating_point_lines(code, name):
    return code_lines(code) + ["op", f"let out_dc_{name} = v(out)", f'echo "out_dc_{name} = $&out_dc_{name}"']


def ac_lines(name):
    return ["ac dec 40 100 100k", "let gain = mag(v(out))", f"wrdata {name}.txt gain"]


def sweep_lines(code, name):
    return operating_point_lines(code, name) + ac_lines(name)


def search_lines(code, name):
    """A sweep without the operating point before it, which the search never reads."""
    return code_lines(code) + ac_lines(name)


def noise_lines(code, name):
    # sqrnoise keeps every integrated figure in V^2 with its sign; without it ngspice
    # takes square roots and a negative contribution becomes nan. The last argument asks
    # for the contribution of every noise generator.
    return operating_point_lines(code, name) + [
        "set sqrnoise", "noise v(out) vsig dec 20 20 20k 1", "setplot noise2",
        "let noise_uvrms = sqrt(onoise_total)*1e6", 'echo "noise_uvrms = $&noise_uvrms"',
        f"print all > {name}_total.txt"]


def level_name(level):
    return f"vin{round(level * 1000)}"


def device_vector(device, quantity):
    return f"@m.xdut.{device}.msky130_fd_pr__nfet_g5v0d10v5[{quantity}]"


def region_lines(code, name, level):
    """The static state at one input level, written to NAME.txt; the core devices only at the range ends."""
    lines = [f"alter vsig dc = {level}"] + operating_point_lines(code, name)
    lines.append(f"print out_dc_{name} v(xdut.vf) v(xdut.a) v(xdut.b) > {name}.txt")
    if level in RANGE_ENDS:
        for stack in sorted({device.rsplit("_", 1)[0] for device in CORE_DEVICES}):
            vectors = [device_vector(device, quantity) for device in CORE_DEVICES if device.startswith(stack + "_")
                       for quantity in ("vgs", "vth", "vds", "vdsat")]
            lines.append(f"print {' '.join(vectors)} >> {name}.txt")
    # The next op must not find this one's plot if it fails.
    lines.append("destroy all")
    return lines


def check_operating_points(text, names):
    """Raise unless the log holds no failure and an output line for every operating point."""
    failures = [line.strip() for line in text.splitlines() if FAILED.search(line)]
    if failures:
        raise measure.MeasureError("operating point failed: " + "; ".join(failures[:5]))
    for name in names:
        if not re.search(rf"(?m)^out_dc_{name} = \S", text):
            raise measure.MeasureError(f"no operating point for {name}")


def region_figures(printed):
    """Least Vgs - Vth of the stacks' source ends and least Vds - Vdsat of their drain ends, over the range ends, with
    the device and level of each, and the static transfer.

    printed maps each input level to what its operating point printed.
    """
    def value(level, vector):
        try:
            number = printed[level][vector]
        except KeyError:
            raise measure.MeasureError(f"{vector} missing at vin {level} V") from None
        if not math.isfinite(number):
            raise measure.MeasureError(f"{vector} is not a number at vin {level} V")
        return number

    for level, values in printed.items():
        for vector, number in values.items():
            if not math.isfinite(number):
                raise measure.MeasureError(f"{vector} is not a number at vin {level} V")

    def output(level):
        return value(level, f"out_dc_{level_name(level)}")

    overdrive = min((value(level, device_vector(device, "vgs")) - value(level, device_vector(device, "vth")), device, level)
                    for level in RANGE_ENDS for device in SOURCE_END_DEVICES)
    saturation = min((value(level, device_vector(device, "vds")) - value(level, device_vector(device, "vdsat")), device, level)
                     for level in RANGE_ENDS for device in DRAIN_END_DEVICES)
    low, high = RANGE_ENDS
    return {
        "core_overdrive_min_v": overdrive[0],
        "core_saturation_min_v": saturation[0],
        "static_gain": abs(output(GAIN_LEVELS[1]) - output(GAIN_LEVELS[0])) / (GAIN_LEVELS[1] - GAIN_LEVELS[0]),
        "out_error_mv_high": (output(high) - (2 * COMMON_MODE - high)) * 1e3,
        "out_error_mv_low": (output(low) - (2 * COMMON_MODE - low)) * 1e3,
    }, {"core_overdrive_min_v": overdrive[1:], "core_saturation_min_v": saturation[1:]}


def circuit_lines(header, netlist, code, title, klu=True):
    lines = [f"* {title}", f".include {header}", f".include {netlist}", f".include {ROOT / 'ip' / 'kakri_analog.spice'}",
             CIRCUIT.format(dac_sources="\n".join(dac_lines(code, "")))]
    # KLU takes a fifth off each operating point, but it breaks .noise
    if klu:
        lines.append(".options klu")
    return lines


def deck(header, netlist, runs, title):
    """One ngspice session: runs is a list of (code, name, lines for that code)."""
    body = circuit_lines(header, netlist, runs[0][0], title, all(lines is not noise_lines for _, _, lines in runs))
    body += [".control", "let vddl_volts = @vvddl[dc]"]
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


class Session:
    """One ngspice process in pipe mode, which reads the kit and the netlist once and then takes
    command lists in turn, each ended by an echoed marker.

    Reading the kit costs about 10 s alone and 25 to 45 s with the machine's other cores
    running ngspice too, against 5 to 8 s for an AC sweep with its operating point, so a
    search keeps one session for all its sweeps.
    """

    def __init__(self, folder, name, text):
        path = folder / f"{name}.sp"
        path.write_text(text)
        self.log = (folder / f"{name}.log").open("w")
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", str(path)], cwd=folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def run(self, lines):
        self.count += 1
        marker = f"@@ end of command list {self.count}"
        self.process.stdin.write("\n".join(lines + [f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                return
            if REPORTED.search(line):
                print(line.rstrip())
        raise measure.MeasureError(f"ngspice ended during command list {self.count}, log {self.log.name}")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        for line in self.process.stdout:
            self.log.write(line)
        self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def read_printed(path):
    """Values that ngspice's print wrote as 'name = value' lines."""
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\S+) = (\S+)\s*", line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise measure.MeasureError(f"{path}: not a number: {line!r}") from None
    return values


def cutoff(folder, name):
    columns = measure.read_columns(folder / f"{name}.txt", ["gain"])
    return columns["scale"], columns["gain"], measure.cutoff_hz(columns["scale"], columns["gain"])


def nearest_entry(cutoff_of, count, target=TARGET_HZ):
    """Bisection for the entry whose cutoff lies nearest target, given that the cutoff rises with the entry.

    cutoff_of(entry) runs one sweep. Returns the entry, its cutoff, and the cutoffs
    tried as (entry, cutoff) in the order they were run. On a tie the lower entry wins.
    """
    tried = []
    below, above = -1, count
    while above - below > 1:
        middle = (below + above) // 2
        tried.append((middle, cutoff_of(middle)))
        if tried[-1][1] < target:
            below = middle
        else:
            above = middle

    # A table that does not rise would send the bisection astray, so stop rather than guess.
    ordered = sorted(tried)
    if any(low[1] >= high[1] for low, high in zip(ordered, ordered[1:])):
        raise measure.MeasureError("the cutoff does not rise with the entry: "
                                   + ", ".join(f"trim {entry} {value:.1f} Hz" for entry, value in ordered))

    found = dict(tried)
    candidates = [entry for entry in (below, above) if entry in found]
    best = min(candidates, key=lambda entry: (abs(found[entry] / target - 1), entry))
    return best, found[best], tried


def search(folder, header, netlist, table):
    """The trim entry whose cutoff at 27 C and 3.3 V lies nearest 4.0 kHz, and that cutoff.

    The sweeps share one ngspice session, and the decisions stay here, on the same cutoff
    measure as every other figure.
    """
    search_header = folder / "header_trim.spice"
    search_header.write_text(at_trim_conditions(header.read_text()))
    text = "\n".join(circuit_lines(search_header, netlist, table[0], "trim search at 27 C, 3.3 V") + [".end"]) + "\n"

    with Session(folder, "search", text) as session:
        session.run(["let vddl_volts = @vvddl[dc]"])

        def cutoff_of(entry):
            name = f"search{entry}"
            # A sweep whose operating point fails makes no plot, so the last plot goes
            # with each sweep, and such a sweep then writes no file rather than the one before.
            session.run(search_lines(table[entry], name) + ["destroy all"])
            return cutoff(folder, name)[2]

        best, found, tried = nearest_entry(cutoff_of, len(table))
    print("search at 27 C, 3.3 V: " + ", ".join(f"trim {entry} {value:.1f} Hz" for entry, value in tried))
    return best, found


def static_state(folder, header, netlist, code):
    levels = RANGE_ENDS + GAIN_LEVELS
    runs = [(code, level_name(level), functools.partial(region_lines, level=level)) for level in levels]
    simulate(folder, "region", deck(header, netlist, runs, "static state at the corner, clock stopped"))
    check_operating_points((folder / "region.log").read_text(errors="replace"), [level_name(level) for level in levels])
    figures, places = region_figures({level: read_printed(folder / f"{level_name(level)}.txt") for level in levels})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, (device, level) in places.items():
        print(f"{name} from {device} at vin {level} V")
    print(f"vf_v = {read_printed(folder / f'{level_name(RANGE_ENDS[0])}.txt')['v(xdut.vf)']:.4f}")


def main(noise=False, region=False):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    table = trim_table.read()
    best, found = search(folder, header, netlist, table)

    print(f"trim = {best}")
    print(f"code = {table[best]}")
    if noise:
        simulate(folder, "noise", deck(header, netlist, [(table[best], "trimmed", noise_lines)], "noise at the corner"))
        print(f"noise_negative_pct = {measure.negative_noise_pct(read_printed(folder / 'trimmed_total.txt')):.4g}")
        return 0
    if region:
        static_state(folder, header, netlist, table[best])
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
        sys.exit(main(noise="--noise" in sys.argv[1:], region="--region" in sys.argv[1:]))
    except (measure.MeasureError, trim_table.TableError) as error:
        print(f"error: trim: {error}")
        sys.exit(1)
