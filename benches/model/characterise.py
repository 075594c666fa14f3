"""Block characterisation for the real-number model, through signoff's netlists."""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import MeasureError  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

# levels above the listed cells, which signoff's netlist does not hold
UPPER_LEVELS = ["netlist/mdac.spice", "netlist/pair.spice", "netlist/flash.spice", "netlist/pipeline.spice"]

VREF = 0.6
STAGES = 6
# differential residue below which a stage is fitted as linear
LINEAR_SWING = 1.2
FREQUENCIES = {0: 4.0e6, 1: 0.5e6}

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
EDGE_LINE = re.compile(r"^edge\s+(\d+)\s+(odd|even)\s+(.*)$")


def run_bench(main, name):
    """Run a bench's main; a measurement that can't be made exits 1 with the reason."""
    try:
        sys.exit(main())
    except MeasureError as problem:
        print(f"{name} bench: {problem}", file=sys.stderr)
        sys.exit(1)


class Corner:
    """Environment that signoff gives a command bench."""

    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = os.environ["SIGNOFF_DIR"]
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as problem:
            raise MeasureError(f"signoff environment incomplete: {problem}") from None
        self.slow = int(float(os.environ.get("SIGNOFF_SLOW", "0")))
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise MeasureError(f"missing {path}")

    @property
    def tclk(self):
        return 1.0 / FREQUENCIES[self.slow]


def listed_cells(netlist_path):
    with open(netlist_path) as handle:
        return {name.lower() for name in SUBCKT.findall(handle.read())}


def check_no_redefinition(corner, files):
    """Fail if a file included after signoff's netlist defines one of its cells again."""
    listed = listed_cells(corner.netlist)
    for path in files:
        with open(os.path.join(ROOT, path)) as handle:
            again = listed & {name.lower() for name in SUBCKT.findall(handle.read())}
        if again:
            raise MeasureError(f"{path} defines listed cells again: {sorted(again)}")


def deck_head(corner, title, upper=True):
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    if upper:
        check_no_redefinition(corner, UPPER_LEVELS)
        lines += [f".include {os.path.join(ROOT, path)}" for path in UPPER_LEVELS]
    return "\n".join(lines) + "\n"


def run_deck(corner, name, text):
    """Run one ngspice deck in the corner's folder and return its output."""
    deck = os.path.join(corner.folder, f"{name}.sp")
    log = os.path.join(corner.folder, f"{name}.log")
    # the settings that signoff gives its own decks
    with open(os.path.join(corner.folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    with open(deck, "w") as handle:
        handle.write(text)
    print(f"running {name} at {corner.name}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=corner.folder, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    with open(log) as handle:
        output = handle.read()
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {name} (exit {result.returncode}), see {log}")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "simulation interrupted" in lowered:
            raise MeasureError(f"{name}: {line.strip()}")
    return output


def figures(output, names):
    """Numbers printed as 'name = value' for each of the given names."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"unreadable figure: {line.strip()}") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise MeasureError(f"figures missing: {missing}")
    return found


# Stage transfers

# bits of the stages that decide at the odd edge (stages 1, 3, 5 and the flash) and at the
# even edge (stages 2, 4, 6), in the pipeline's order b0 to b14
ODD_BITS = (0, 1, 4, 5, 8, 9, 12, 13, 14)
EVEN_BITS = (2, 3, 6, 7, 10, 11)


def edge_probes(corner, clocks):
    """Save line and control lines that print every sampling edge of the pipeline 'xadc'."""
    half = corner.vdd / 2
    # Each bit is read a quarter period after its decision, before the next clock edge: a
    # comparator's latch that holds through a long quiet phase and then a clock edge can flip
    # in one large time step with both inputs high (slow mode at ss_cold), which a circuit
    # with its inputs high cannot do. Odd stages and the flash decide at the odd edge of
    # clock k, even stages at the even edge of clock k - 1.
    odd_bits = " ".join(f"b{k}" for k in ODD_BITS)
    even_bits = " ".join(f"b{k}" for k in EVEN_BITS)
    save = " ".join(["v(vrefp) v(vrefn) v(xadc.p1a) v(xadc.p2a)"]
                    + [f"v(xadc.res{k}p) v(xadc.res{k}n)" for k in (1, 2, 3)]
                    + [f"v(b{k})" for k in range(15)])
    control = f"""
* residues and latched bits at every sampling edge
let res1 = v(xadc.res1p) - v(xadc.res1n)
let res2 = v(xadc.res2p) - v(xadc.res2n)
let res3 = v(xadc.res3p) - v(xadc.res3n)
let vref = v(vrefp) - v(vrefn)
let k = 0
while k < {clocks - 1}
  let from = k*{corner.tclk} + {corner.tclk / 4}
  meas tran t_odd when v(xadc.p1a)={half} fall=1 td=$&from
  meas tran t_even when v(xadc.p2a)={half} fall=1 td=$&t_odd
  meas tran r1_odd find res1 at=$&t_odd
  meas tran r2_odd find res2 at=$&t_odd
  meas tran r3_odd find res3 at=$&t_odd
  meas tran ref_odd find vref at=$&t_odd
  echo "edge $&k odd t=$&t_odd r1=$&r1_odd r2=$&r2_odd r3=$&r3_odd vref=$&ref_odd"
  meas tran r1_even find res1 at=$&t_even
  meas tran r2_even find res2 at=$&t_even
  meas tran r3_even find res3 at=$&t_even
  echo "edge $&k even t=$&t_even r1=$&r1_even r2=$&r2_even r3=$&r3_even"
  let after = t_odd + {corner.tclk / 4}
  foreach bit {odd_bits}
    meas tran level find v($bit) at=$&after
    echo "edge $&k bit $bit $&level"
  end
  let after = t_odd - {corner.tclk / 4}
  foreach bit {even_bits}
    meas tran level find v($bit) at=$&after
    echo "edge $&k bit $bit $&level"
  end
  let k = k + 1
end
"""
    return f".save {save}\n", control


def stage_deck(corner, source, clocks):
    """Whole analog pipeline from its operating point, probed at every sampling edge."""
    bits = " ".join(f"b{k}" for k in range(15))
    save, control = edge_probes(corner, clocks)
    return deck_head(corner, "Stage transfers of the three amplifiers") + f"""
.param slow={corner.slow} tclk={corner.tclk}

* supplies and references, started from the operating point
vvdd vdd 0 {{vdd}}
vvddclk vddclk 0 {{vdd}}
vvrefp vrefp_src 0 1.2
vvrefn vrefn_src 0 0.6
vvcm vcm_src 0 0.9
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
rcm vcm_src vcm 50

* input through 100 ohm a side
{source}
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* clock through two kit inverters, falling edges sample
vclk clk_src 0 pulse(0 {{vdd}} {{tclk/2}} 1n 1n {{tclk/2-1n}} {{tclk}})
xclk1 clk_src 0 0 vddclk vddclk clk_mid sky130_fd_sc_hd__inv_2
xclk2 clk_mid 0 0 vddclk vddclk clk sky130_fd_sc_hd__inv_2
vslow slow 0 {{slow*vdd}}

xadc vinp vinn vrefp vrefn vcm clk slow {bits} vdd 0 pipeline

.options klu
{save}
.control
set num_threads=1
tran 1n {clocks * corner.tclk}
{control}
.endc
.end
"""


def parse_edges(output, vdd):
    """Per clock: sampling times, residues on the three amplifier outputs and the latched bits.

    A bit is high above half of vdd, the corner's supply."""
    edges = {}
    for line in output.splitlines():
        match = EDGE_LINE.match(line.strip()) if line.startswith("edge") else None
        if line.startswith("edge") and " bit " in line:
            parts = line.split()
            if len(parts) != 5 or not parts[3].startswith("b"):
                raise MeasureError(f"unreadable bit line: {line.strip()}")
            entry = edges.setdefault(int(parts[1]), {})
            entry[parts[3]] = float(parts[4]) > 0.5 * vdd
            continue
        if not line.startswith("edge"):
            continue
        if not match:
            raise MeasureError(f"unreadable edge line: {line.strip()}")
        entry = edges.setdefault(int(match.group(1)), {})
        for pair in match.group(3).split():
            key, _, value = pair.partition("=")
            try:
                entry[f"{match.group(2)}_{key}"] = float(value)
            except ValueError:
                raise MeasureError(f"unreadable value in {line.strip()}") from None
    needed = ["odd_t", "odd_r1", "odd_r2", "odd_r3", "even_t", "even_r1", "even_r2", "even_r3"]
    needed += [f"b{k}" for k in range(15)]
    for index, entry in edges.items():
        missing = [key for key in needed if key not in entry]
        if missing:
            raise MeasureError(f"edge {index} lacks {missing}")
    if not edges or sorted(edges) != list(range(len(edges))):
        raise MeasureError("edges missing from the stage run")
    return [edges[k] for k in range(len(edges))]


def stage_line(stage, ratio, fitted, count):
    """One line that reports a stage's fitted transfer."""
    return (f"stage {stage}: Cs/Cf {ratio:.5f}, gain {fitted['gain']:.5f}, "
            f"reference {fitted['reference']:.5f} V, offset {fitted['offset'] * 1e3:.3f} mV, "
            f"compression {fitted['compression']:.5f} /V2, carry {fitted.get('carry', 0.0) * 1e3:+.3f} mV/V, "
            f"{count} points")


def decision(entry, stage):
    return int(entry[f"b{2 * stage - 2}"]) + int(entry[f"b{2 * stage - 1}"]) - 1


def stage_points(edges, inputs):
    """(input, D, residue, edge) of each stage for every counted sample.

    inputs[k] is stage 1's input for the sample taken at edge k, or None where
    that sample does not count; a stage's point counts with the sample that it
    carries, which stage s holds at edge k when stage 1 took it at edge k - (s-1)//2."""
    output_of = {1: "r1", 2: "r1", 3: "r2", 4: "r2", 5: "r3", 6: "r3"}
    points = {stage: [] for stage in range(1, STAGES + 1)}
    for k in range(len(edges) - 1):
        now, following = edges[k], edges[k + 1]
        for stage in range(1, STAGES + 1):
            origin = k - (stage - 1) // 2
            if origin < 0 or origin >= len(inputs) or inputs[origin] is None:
                continue
            if stage % 2:
                level = inputs[k] if stage == 1 else now[f"odd_{output_of[stage - 1]}"]
                points[stage].append((level, decision(now, stage), now[f"even_{output_of[stage]}"], k))
            else:
                level = now[f"even_{output_of[stage - 1]}"]
                points[stage].append((level, decision(following, stage),
                                      following[f"odd_{output_of[stage]}"], k))
    return points


# Least squares

def solve(rows, values):
    """Least-squares coefficients of rows against values, by the normal equations."""
    size = len(rows[0])
    if len(rows) < size:
        raise MeasureError(f"{len(rows)} points for {size} coefficients")
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    vector = [sum(row[i] * value for row, value in zip(rows, values)) for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(matrix[r][column]))
        if abs(matrix[pivot][column]) < 1e-30:
            raise MeasureError("fit is singular")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for r in range(size):
            if r != column:
                scale = matrix[r][column] / matrix[column][column]
                matrix[r] = [a - scale * b for a, b in zip(matrix[r], matrix[column])]
                vector[r] -= scale * vector[column]
    return [vector[i] / matrix[i][i] for i in range(size)]


def carried(edges, stage, edge):
    """Output of the stage's amplifier at the end of the phase before the stage amplifies.

    An odd stage amplifies after the odd edge, so its amplifier last held the even stage's
    residue at that edge; an even stage amplifies after the even edge, after the odd one, so
    its amplifier last held the odd stage's residue of the same sample: the even stage's own
    input, which a fit cannot tell from its gain."""
    output = {1: "r1", 2: "r1", 3: "r2", 4: "r2", 5: "r3", 6: "r3"}[stage]
    return edges[edge][f"{'odd' if stage % 2 else 'even'}_{output}"]


def fit_stage(points, ratio, slopes=None, compression=True, carries=None):
    """Gain, reference, offset and compression of a stage, and the tracking delay of stage 1.

    residue = g ((1 + r) v - r D Vref) + c + compression u^3 + carry w, v = input -
    delay(input) slope, u the ideal residue and w the amplifier's output at the end of its
    previous phase; the delay terms enter as products with (1 + r) g. Without compression
    the cubic term is held at zero, and without carries the carry term."""
    rows, values = [], []
    for index, (level, d, residue, _) in enumerate(points):
        # residues near the rails belong to clipping, which the model holds apart
        if abs(residue) > LINEAR_SWING:
            continue
        ideal = 2 * level - d * VREF
        row = [level, -d, 1.0] + ([ideal ** 3] if compression else [])
        if slopes is not None:
            slope = slopes[index]
            row += [-slope, -level * slope, -level * level * slope]
        if carries is not None:
            row.append(carries[index])
        rows.append(row)
        values.append(residue)
    coefficients = solve(rows, values)
    if not compression:
        coefficients.insert(3, 0.0)
    scale = coefficients[0]
    gain = scale / (1 + ratio)
    fitted = {"gain": gain, "reference": coefficients[1] / (gain * ratio),
              "offset": coefficients[2], "compression": coefficients[3],
              "carry": coefficients[-1] if carries is not None else 0.0}
    if slopes is not None:
        fitted["delay0"] = coefficients[4] / scale
        fitted["delay1"] = coefficients[5] / scale
        fitted["delay2"] = coefficients[6] / scale
    return fitted


# Capacitor ratios

KIT_CORNER = re.compile(r"^\s*([-+.\deE]+)\s*\+\s*corner_factor\s*\*\s*([-+.\deE]+)\s*$")


def corner_value(expression):
    """The kit's 'nominal+corner_factor*shift' at a corner, where the factor is 1.

    The Monte Carlo part after the braces is off at a corner; any other form is refused."""
    match = KIT_CORNER.match(expression)
    if not match:
        raise MeasureError(f"unexpected form of a kit parameter: {expression}")
    try:
        return float(match.group(1)) + float(match.group(2))
    except ValueError:
        raise MeasureError(f"unexpected form of a kit parameter: {expression}") from None


def mim_unit(header):
    """Capacitance per square micron and width correction of the MIM device at the corner."""
    values = {}
    with open(header) as handle:
        includes = re.findall(r"^\.include\s+(\S+)", handle.read(), re.MULTILINE)
    for path in includes:
        if "parameters_cap" not in os.path.basename(path):
            continue
        with open(path) as handle:
            text = handle.read()
        for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
            match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([^}}]*)\}}", text, re.MULTILINE)
            if match:
                values[name] = corner_value(match.group(1))
    if len(values) != 2:
        raise MeasureError("MIM parameters not found in the corner's header")
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


MIM_LINE = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$", re.IGNORECASE)
WIRE_LINE = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)


def coupling(lines, first, second, area, dw):
    """Capacitance between two nets: MIM devices and extracted wiring."""
    total = 0.0
    for line in lines:
        match = MIM_LINE.match(line)
        if match and {match.group(1), match.group(2)} == {first, second}:
            size = dict(pair.split("=") for pair in match.group(3).split())
            total += area * (float(size["w"]) + dw) * (float(size["l"]) + dw)
            continue
        match = WIRE_LINE.match(line)
        if match and {match.group(1), match.group(2)} == {first, second}:
            total += float(match.group(3))
    return total


def core_ratios(corner):
    """Cs/Cf of stages 1 and 2 from the extracted core, both sides averaged."""
    area, dw = mim_unit(corner.header)
    with open(corner.netlist) as handle:
        lines = [line.strip() for line in handle]
    ratios = {}
    for stage in (1, 2):
        sides = []
        for side in "pn":
            top = f"xstages_xstage{stage}_top{side}"
            sampling = coupling(lines, top, f"xstages_xstage{stage}_cs{side}", area, dw)
            feedback = coupling(lines, top, f"xstages_xstage{stage}_cf{side}", area, dw)
            if sampling <= 0 or feedback <= 0:
                raise MeasureError(f"stage {stage} capacitors not found in {corner.netlist}")
            sides.append(sampling / feedback)
        ratios[stage] = sum(sides) / 2
    return ratios


def pair_ratio(corner):
    """Cs/Cf of the pairs' stages from the MDAC schematic."""
    area, dw = mim_unit(corner.header)
    with open(os.path.join(ROOT, "netlist/mdac.spice")) as handle:
        lines = [line.strip() for line in handle]
    sampling = coupling(lines, "topp", "csp", area, dw)
    feedback = coupling(lines, "topp", "cfp", area, dw)
    if sampling <= 0 or feedback <= 0:
        raise MeasureError("MDAC capacitors not found")
    return sampling / feedback


# Comparator offset

OFFSET_SPAN = 0.03
OFFSET_STROBES = 60
# strobes at a level well clear of the threshold, which set the decision before the ramp
PRESET_STROBES = 2


def comparator_deck(corner, rising):
    """One comparator at the +Vref/4 taps, its input ramped slowly through the threshold.

    A rising ramp starts from a low decision and a falling one from a high decision."""
    tclk = corner.tclk
    sign = 1 if rising else -1
    start = VREF / 4 - sign * OFFSET_SPAN
    rate = sign * 2 * OFFSET_SPAN / (OFFSET_STROBES * tclk)
    begin = PRESET_STROBES * tclk
    stop = begin + (OFFSET_STROBES + 1) * tclk
    end_level = start + rate * (stop - begin)
    # The trip point follows the size of the last decision's overdrive, so the
    # preset sits just beyond the ramp, as a slow input would leave it.
    preset = start - sign * 0.01
    return deck_head(corner, "Comparator threshold by a slow ramp", upper=False) + f"""
vvdd vdd 0 {{vdd}}
vvrefp vrefp_src 0 1.2
vvrefn vrefn_src 0 0.6
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
xladder vrefp vrefn t2 t3 t4 t5 t6 0 ladder

* preset level, then the ramp at 1 mV a strobe
vlevel level 0 pwl(0 {preset} {begin - 1e-9} {preset} {begin} {start} {stop} {end_level})
bvinp vinp 0 v=0.9+v(level)/2
bvinn vinn 0 v=0.9-v(level)/2

* strobe high for the second half of each period, as the advanced phase's complement
vclk clk 0 pulse(0 {{vdd}} {tclk / 2} 1n 1n {tclk / 2 - 1e-9} {tclk})
xcomp vinp vinn t5 t3 clk hi lo bit vdd 0 comparator
.ic v(bit)={0 if rising else corner.vdd}

* At the default reltol the time step error of the regeneration moved the trip
* point by more than the input difference, as in the offset bench.
.options reltol=1e-5
.save v(bit) v(t5) v(t3)
.control
set num_threads=1
tran 1n {stop}
meas tran t_flip when v(bit)={corner.vdd / 2} {"rise" if rising else "fall"}=1 td={begin}
meas tran tap_high find v(t5) at={tclk}
meas tran tap_low find v(t3) at={tclk}
echo "t_flip = $&t_flip"
echo "threshold = $&tap_high $&tap_low"
echo "ramp_start = {start}"
echo "ramp_begin = {begin}"
echo "ramp_rate = {rate}"
.endc
.end
"""


def comparator_trip(corner, rising):
    """Input where the comparator's decision first changes, and the tap difference."""
    name = "comparator_rising" if rising else "comparator_falling"
    output = run_deck(corner, name, comparator_deck(corner, rising))
    found = figures(output, ["t_flip", "ramp_start", "ramp_rate", "ramp_begin"])
    taps = [line for line in output.splitlines() if line.startswith("threshold =")]
    if len(taps) != 1:
        raise MeasureError("comparator taps not printed")
    high, low = (float(value) for value in taps[0].split("=")[1].split())
    return trip_level(found["t_flip"], found["ramp_start"], found["ramp_rate"], found["ramp_begin"],
                      corner.tclk), high - low


def trip_level(flip_time, start, rate, begin, tclk):
    """Ramp level at the last strobe (clock rising at tclk/2 + n tclk) before the decision changed.

    The ramp starts at 'begin'; a change before its first strobe fails."""
    strobe = math.floor((flip_time - tclk / 2) / tclk) * tclk + tclk / 2
    if strobe < begin + tclk:
        raise MeasureError("the decision had changed at the ramp's start")
    return start + rate * (strobe - begin)


def comparator_offset(corner):
    """Offset and memory of the comparator at the corner.

    The trip point is threshold + offset + memory after a low decision and
    threshold + offset - memory after a high one."""
    upward, threshold = comparator_trip(corner, True)
    downward, _ = comparator_trip(corner, False)
    offset = (upward + downward) / 2 - threshold
    return offset, (upward - downward) / 2, threshold
