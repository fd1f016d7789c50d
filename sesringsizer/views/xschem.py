import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from sesringsizer import measure
from sesringsizer.design import ROOT, DesignError, load
from sesringsizer.devices import NGSPICE_ERROR, SPICEINIT, DeviceError, lock_corners
from sesringsizer.netlist import shown

XSCHEM_VERSION = "xschem version=3.4.7 file_version=1.2"
PORTS = (("VIN", "in"), ("PH0", "out"), ("PH1", "out"), ("PH2", "out"), ("VDDR", "inout"), ("VSS", "inout"))
NETS = ("vin", "ph0", "ph1", "ph2", "vddr", "0")
DIGITAL_SUPPLY = "vdig"
FLIP_FLOP = "sky130_fd_sc_hd__dfxtp_1"
FLIP_FLOP_PINS = ("clk", "d", "vgnd", "vnb", "vpb", "vpwr", "q")
KICK = "pulse(0 200u 0 1p 1p 20p 1)"
TRANSIENT = "tran 2p 40n"
WAVEFORM = "tb_ring3_tran"
CORNER = "tt"
TOLERANCE_PCT = 1.0
BENCH = "tune"
BENCH_FIGURE = "f0_mhz"
NETLIST = "tb_ring3.spice"


class XschemError(Exception):
    pass


def corner(limits_file, name=CORNER):
    try:
        found = {entry.name: entry for entry in lock_corners(limits_file)}
    except DeviceError as error:
        raise XschemError(str(error)) from None
    if name not in found:
        raise XschemError(f"{limits_file} has no corner {name}")
    return found[name]


def number(value):
    return f"{value:.9g}"


def pin_box(x, y, name, direction):
    return f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={name} dir={direction}}}"


def symbol(design, source):
    name = design["name"]
    places = {"VIN": (-100, 0), "PH0": (100, -20), "PH1": (100, 0), "PH2": (100, 20), "VDDR": (0, -70),
              "VSS": (0, 70)}
    stubs = {"VIN": (-80, 0), "PH0": (80, -20), "PH1": (80, 0), "PH2": (80, 20), "VDDR": (0, -50), "VSS": (0, 50)}
    labels = {"VIN": "-75 -6 0 0", "PH0": "75 -26 0 1", "PH1": "75 -6 0 1", "PH2": "75 14 0 1",
              "VDDR": "0 -46 0 0", "VSS": "0 34 0 0"}
    lines = [
        f"v {{{XSCHEM_VERSION}",
        f"* written by python -m sesringsizer xschem from {source}",
        f"* type=primitive because {name} has no xschem schematic: as a subcircuit symbol, xschem looks for",
        f"* {name}.sch and writes an empty .subckt {name} into the netlist beside the one of cells/{name}.spice",
        "}",
        "G {}",
        "K {type=primitive",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        "L 4 -80 -50 80 -50 {}",
        "L 4 -80 50 80 50 {}",
        "L 4 -80 -50 -80 50 {}",
        "L 4 80 -50 80 50 {}",
    ]
    for port, _ in PORTS:
        (x, y), (u, v) = places[port], stubs[port]
        lines.append(f"L 4 {x} {y} {u} {v} {{}}")
    for port, direction in PORTS:
        lines.append(pin_box(*places[port], port, direction))
    for port, _ in PORTS:
        centred = " {hcenter=true}" if port in ("VDDR", "VSS") else " {}"
        lines.append(f"T {{{port}}} {labels[port]} 0.2 0.2" + centred)
    lines += ["T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}", "T {@name} 85 -66 0 0 0.2 0.2 {}"]
    return "\n".join(lines) + "\n"


def label(x, y, net, flip=0):
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=@ lab={net}}}"


def ground(x, y):
    return f"C {{gnd.sym}} {x} {y} 0 0 {{name=@ lab=0}}"


def source(name, x, y, value, net):
    return [f'C {{vsource.sym}} {x} {y} 0 0 {{name={name} value="{value}"}}', label(x, y - 30, net), ground(x, y + 30)]


def numbered(lines):
    count = 0
    for index, line in enumerate(lines):
        if "{name=@ " in line:
            count += 1
            lines[index] = line.replace("{name=@ ", f"{{name={'l' if 'gnd.sym' in line else 'p'}{count} ")
    return lines


def code(design, supply):
    name = design["name"]
    return "\n".join([
        "tcleval(",
        f".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice {supply.process}",
        ".include $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        f".include [file normalize [xschem get current_dirname]/../cells/{name}.spice]",
        f".temp {supply.temp:g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        TRANSIENT,
        f"wrdata {WAVEFORM} v(vin) v(ph0) i(vring)",
        ".endc",
        ")",
    ])


def testbench(design, source_text, limits_file):
    name = design["name"]
    supply = corner(limits_file)
    middle = (design["span"]["vin_lo"] + design["span"]["vin_hi"]) / 2
    lines = [
        f"v {{{XSCHEM_VERSION}",
        f"* written by python -m sesringsizer xschem from {source_text} and {shown(limits_file)}",
        f"* {name} at mid input, kicked, with one {FLIP_FLOP} on every phase, as in the tune bench",
        "}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "E {}",
    ]

    # supplies, input and kick
    lines += source("vring", -560, -160, number(supply.vdd), "vddr")
    lines += source(DIGITAL_SUPPLY, -440, -160, number(supply.vdd), DIGITAL_SUPPLY)
    lines += source("vctl", -320, -160, number(middle), "vin")
    lines.append(f'C {{isource.sym}} -200 -160 2 0 {{name=ikick value="{KICK}"}}')
    lines += [label(-200, -190, "ph0"), ground(-200, -130)]

    # ring
    lines.append(f"C {{{name}.sym}} 0 0 0 0 {{name=xdut}}")
    lines += [label(-100, 0, "vin"), label(100, -20, "ph0", 1), label(100, 0, "ph1", 1), label(100, 20, "ph2", 1),
              label(0, -70, "vddr"), ground(0, 70)]

    # flip-flop loads
    for n in range(3):
        y = -120 + 120 * n
        lines.append(f"C {{sky130_stdcells/dfxtp_1.sym}} 400 {y} 0 0 {{name=xff{n} VGND=0 VNB=0 "
                     f"VPB={DIGITAL_SUPPLY} VPWR={DIGITAL_SUPPLY} prefix=sky130_fd_sc_hd__}}")
        lines += [label(310, y - 10, "0"), label(310, y + 10, f"ph{n}"), label(490, y - 10, f"q{n}", 1)]

    lines.append(f'C {{code_shown.sym}} -600 120 0 0 {{name=setup only_toplevel=true '
                 f'value="{code(design, supply)}"}}')
    return "\n".join(numbered(lines)) + "\n"


def views(design_file, limits_file):
    try:
        design = load(design_file)
    except DesignError as error:
        raise XschemError(str(error)) from None
    source_text = shown(design_file)
    name = design["name"]
    return {f"{name}.sym": symbol(design, source_text), f"tb_{name}.sch": testbench(design, source_text, limits_file)}


def write(design_file, limits_file, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for file_name, text in views(design_file, limits_file).items():
        path = out / file_name
        path.write_text(text)
        written.append(path)
    return written


def stale(design_file, limits_file, folder):
    return [file_name for file_name, text in views(design_file, limits_file).items()
            if not (Path(folder) / file_name).is_file() or (Path(folder) / file_name).read_text() != text]


def statements(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.lower().split() for line in joined if line.strip() and not line.startswith("*")]


def netlist_problems(text, name="ring3"):
    cards = statements(text)
    problems = []

    # ring instance
    rings = [words for words in cards if words[0].startswith("x") and words[-1] == name]
    if not rings:
        problems.append(f"the netlist has no instance of {name}")
    elif len(rings) > 1:
        problems.append(f"the netlist has {len(rings)} instances of {name}, not 1")
    elif tuple(rings[0][1:-1]) != NETS:
        problems.append(f"{rings[0][0]} connects {' '.join(rings[0][1:-1])}, expected {' '.join(NETS)} "
                        f"on {' '.join(port for port, _ in PORTS)}")
    if any(words[:2] == [".subckt", name] for words in cards):
        problems.append(f"the netlist defines a .subckt {name} of its own beside cells/{name}.spice")

    # flip-flop loads
    loads = [dict(zip(FLIP_FLOP_PINS, words[1:-1])) | {"name": words[0]} for words in cards
             if words[0].startswith("x") and words[-1] == FLIP_FLOP and len(words) == len(FLIP_FLOP_PINS) + 2]
    phases = sorted(load_pins["d"] for load_pins in loads)
    if phases != ["ph0", "ph1", "ph2"]:
        problems.append(f"the {FLIP_FLOP} loads have D on {' '.join(phases) or 'nothing'}, expected ph0 ph1 ph2 "
                        "once each")
    expected = {"clk": "0", "vgnd": "0", "vnb": "0", "vpb": DIGITAL_SUPPLY, "vpwr": DIGITAL_SUPPLY}
    for load_pins in loads:
        wrong = [f"{pin} on {load_pins[pin]}" for pin, net in expected.items() if load_pins[pin] != net]
        if wrong:
            problems.append(f"{load_pins['name']} has {', '.join(wrong)}; expected CLK, VGND and VNB on 0 and VPB "
                            f"and VPWR on {DIGITAL_SUPPLY}")
    return problems


def agreement(xschem_mhz, bench_mhz, tolerance_pct=TOLERANCE_PCT):
    """Error of the xschem figure against the bench's in percent; raises unless both run and agree."""
    for where, value in (("xschem testbench", xschem_mhz), ("tune bench", bench_mhz)):
        if not math.isfinite(value) or value <= 0:
            raise XschemError(f"the {where} frequency is {value} MHz, so the ring did not run")
    error = 100 * (xschem_mhz - bench_mhz) / bench_mhz
    if abs(error) > tolerance_pct:
        raise XschemError(f"the xschem testbench gives {xschem_mhz:.6g} MHz, the tune bench {bench_mhz:.6g} MHz: "
                          f"{error:+.3f} %, outside {tolerance_pct:g} %")
    return error


def bench_figure(path, figure=BENCH_FIGURE):
    path = Path(path)
    if not path.is_file():
        raise XschemError(f"{path} is missing, so the tune bench's {figure} is unknown")
    found = re.findall(rf"^\s*{figure}\s*=\s*(\S*)\s*$", path.read_text(errors="replace"), re.MULTILINE)
    if len(found) != 1:
        raise XschemError(f"{path} prints {figure} {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise XschemError(f"{path} gives {figure} = {found[0][:40]!r}, not a number") from None
    if not math.isfinite(value):
        raise XschemError(f"{path} gives {figure} = {found[0]}, not a finite number")
    return value


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise XschemError(f"{name} is not on PATH")
    return path


def run(command, folder, log, what):
    result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = " | ".join((result.stdout + result.stderr).strip().splitlines()[-8:]) or "no output"
        raise XschemError(f"{what} stopped with code {result.returncode} (log {log}): {tail}")
    return result.stdout + result.stderr


def netlist(rcfile, schematic, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    target = out / NETLIST
    target.unlink(missing_ok=True)

    # without -r (no tclreadline) xschem prints nothing, not even the xschemrc's errors, when stdin is no terminal
    command = [tool("xschem"), "-r", "-n", "-s", "-q", "-x", "--rcfile", str(Path(rcfile).resolve()),
               "-o", str(out.resolve()), "--netlist_filename", NETLIST, str(Path(schematic).resolve())]
    run(command, ROOT, out / "xschem.log", "xschem")
    if not target.is_file():
        raise XschemError(f"xschem wrote no netlist {target}")
    return target


def simulate(netlist_file, vdd):
    folder = Path(netlist_file).parent
    waveform = folder / WAVEFORM
    waveform.unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    text = run([tool("ngspice"), "-b", Path(netlist_file).name], folder, folder / "ngspice.log", "ngspice")
    errors = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]
    if errors:
        raise XschemError(f"ngspice reported {len(errors)} errors in {folder / 'ngspice.log'}: {errors[0][:160]}")
    try:
        wave = measure.read(waveform)
    except measure.MeasureError as error:
        raise XschemError(str(error)) from None
    return measure.frequency(wave.time, wave.ph0, vdd) / 1e6


def bench(config, out, jobs):
    out = Path(out)
    command = [tool("signoff"), "sim", str(config), BENCH, "--schematic", "--corner", CORNER, "--out", str(out),
               "-j", str(jobs)]
    run(command, ROOT, out.parent / f"{out.name}.log", "signoff sim")
    return bench_figure(out / "spec" / BENCH / CORNER / "post.log")


def check(design_file, limits_file, config, views_folder, rcfile, out, jobs=2):
    """(xschem testbench frequency, tune bench frequency, error in percent) at the corner and mid input."""
    if not os.environ.get("PDK_ROOT", "").strip():
        raise XschemError("PDK_ROOT is not set, so the kit's xschem library and models cannot be found")
    for path in (design_file, limits_file, config, rcfile):
        if not Path(path).is_file():
            raise XschemError(f"{path} is missing")
    differing = stale(design_file, limits_file, views_folder)
    if differing:
        raise XschemError(f"{', '.join(differing)} in {views_folder} differ from what python -m sesringsizer xschem "
                          f"writes from {design_file}")

    name = load(design_file)["name"]
    netlist_file = netlist(rcfile, Path(views_folder) / f"tb_{name}.sch", out)
    problems = netlist_problems(netlist_file.read_text(), name)
    if problems:
        raise XschemError(f"{netlist_file}: " + "; ".join(problems))
    xschem_mhz = simulate(netlist_file, corner(limits_file).vdd)
    bench_mhz = bench(config, Path(out) / f"{BENCH}_schematic", jobs)
    return xschem_mhz, bench_mhz, agreement(xschem_mhz, bench_mhz)
