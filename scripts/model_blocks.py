"""Block simulations that parameterise the real-number model, run at one corner under signoff.

Each deck takes its circuit from the project's own bench of that block, so the model sees the
same drive and loads, and includes signoff's corner header and cell netlist in place of the
bench's own includes.
"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

import bitstream
from bitstream import BitstreamError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CIRCUITS = ROOT / "circuits"
KIT_CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# The settings signoff gives its own ngspice runs, and the project's [spice] init.
SPICEINIT = [
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
    "set num_threads=1",
    "optran 1 1 1 0 1u 0",
]
NGSPICE_MINUTES = 60
FAILURE_LINES = re.compile(
    r"^(Error|doAnalyses:|.*simulation\(s\) aborted|.*Transient op started|.*could not be simulated"
    r"|.*Too many iterations|.*timestep too small)", re.MULTILINE)


class ModelError(BitstreamError):
    """A block simulation, fit or model run that can't give its figure."""


# ENVIRONMENT

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "PDK_ROOT")
    values = {name: os.environ.get(name, "") for name in names}
    missing = [name for name, value in values.items() if not value]
    if missing:
        raise ModelError(f"not set: {', '.join(missing)}")
    for name in ("SIGNOFF_DIR",):
        if not Path(values[name]).is_dir():
            raise ModelError(f"{name} {values[name]} is not a folder")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise ModelError(f"{name} {values[name]} is not a file")
    return values


# DECKS

def circuit_of(deck_path, drop=()):
    """A deck's circuit lines: no title, includes, vdd parameter, control section or .end."""
    lines = Path(deck_path).read_text().splitlines()
    circuit = []
    in_control = False
    for line in lines[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            in_control = True
            continue
        if word.startswith(".endc"):
            in_control = False
            continue
        if in_control or word.startswith(".include") or word.startswith(".end"):
            continue
        if re.match(r"\.param\s+vdd\s*=", word):
            continue
        if any(re.match(pattern, word) for pattern in drop):
            continue
        circuit.append(line)
    return circuit


def control_of(deck_path):
    """A deck's control lines, between .control and .endc."""
    lines = Path(deck_path).read_text().splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.strip().lower() == ".control")
        end = next(i for i, line in enumerate(lines) if line.strip().lower() == ".endc")
    except StopIteration:
        raise ModelError(f"{deck_path} has no control section") from None
    return lines[start + 1:end]


def without_sections(lines, first, last, deck_path):
    """Control lines with the sections from heading first up to heading last taken out."""
    stripped = [line.strip() for line in lines]
    try:
        start = stripped.index(first)
        end = stripped.index(last, start)
    except ValueError:
        raise ModelError(f"{deck_path} has no sections from {first!r} to {last!r}") from None
    return lines[:start] + lines[end:]


def subcircuit_of(path, name):
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends {name}\b", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ModelError(f"{path} has no subcircuit {name}")
    return match.group(0).splitlines()


def deck(title, env, circuit, control, kit_cells=False, extra_includes=()):
    lines = [f"* {title}", f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    if kit_cells:
        lines.append(f".include {Path(env['PDK_ROOT']) / KIT_CELLS}")
    lines += [f".include {path}" for path in extra_includes]
    lines += circuit + [".control"] + control + [".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(folder, name, text, minutes=NGSPICE_MINUTES):
    """Runs one deck in ngspice, one thread; any failure line or exit code is an error."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        completed = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                   text=True, timeout=60 * minutes)
    except FileNotFoundError:
        raise ModelError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: ngspice ran over {minutes} minutes") from None
    log = completed.stdout + completed.stderr
    (folder / f"{name}.log").write_text(log)
    if completed.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {completed.returncode} (see {name}.log)")
    failure = FAILURE_LINES.search(log)
    if failure:
        raise ModelError(f"{name}: ngspice printed '{failure.group(0).strip()}' (see {name}.log)")
    return bitstream.parse_log(folder / f"{name}.log")


def read_columns(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path.name}: not numbers ({error})") from None
    if data.shape[1] != columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ModelError(f"{path.name}: expected {columns} finite columns, got shape {data.shape}")
    return data


# BLOCKS

def integrator1(env):
    """INT1 with DAC1 on its input and INT2 as load: .ac of its current gain, the .noise spectrum
    and ngspice's integrated input noise in 10 kHz (pA)."""
    control = [
        "set wr_singlescale",
        "op",
        "ac dec 20 0.1 100meg",
        "let h = i(vmn) - i(vmp)",
        "let h_re = real(h)",
        "let h_im = imag(h)",
        "wrdata int1_ac.txt h_re h_im",
        "noise v(y1p, y1n) iinp dec 10 1 1meg",
        "setplot noise1",
        "wrdata int1_noise.txt inoise_spectrum",
        "* ngspice's own integral in 10 kHz, as the int1 bench prints it",
        "noise v(y1p, y1n) iinp dec 10 1 10k",
        "let inoise_pa = inoise_total * 1e12",
        "print inoise_pa",
    ]
    text = deck("model: INT1 .ac and .noise", env, circuit_of(BENCHES / "int1.spice"), control,
                extra_includes=[CIRCUITS / "dac_unit.spice"])
    folder = Path(env["SIGNOFF_DIR"])
    values = run_deck(folder, "int1", text)
    (inoise_pa,) = bitstream.require(values, ("inoise_pa",))
    ac = read_columns(folder / "int1_ac.txt", 3)
    noise = read_columns(folder / "int1_noise.txt", 2)
    return ac[:, 0], ac[:, 1] + 1j * ac[:, 2], noise[:, 0], noise[:, 1], inoise_pa


def integrator2(env):
    """INT2 driven through INT1's output stage, DAC2 and the comparator as load: .ac."""
    control = [
        "set wr_singlescale",
        "op",
        "ac dec 20 0.1 100meg",
        "let h = i(vmo)",
        "let h_re = real(h)",
        "let h_im = imag(h)",
        "wrdata int2_ac.txt h_re h_im",
    ]
    text = deck("model: INT2 .ac", env, circuit_of(BENCHES / "int2.spice"), control,
                extra_includes=[CIRCUITS / "dac_unit.spice"])
    folder = Path(env["SIGNOFF_DIR"])
    run_deck(folder, "int2", text)
    ac = read_columns(folder / "int2_ac.txt", 3)
    return ac[:, 0], ac[:, 1] + 1j * ac[:, 2]


DAC_FIGURES = ("ip_high", "in_high", "i2p_high", "i2n_high", "delay_ns")


def dac(env):
    """Both DAC groups as in the modulator: each side's level, the charge-equivalent delay, and
    the noise spectrum (A/rtHz) of DAC1's current with every unit one way."""
    # The off-path tail and the sweeps over the node range are the dac bench's own rows, which
    # the model does not read; they took three quarters of this deck's time (81 of 110 s at tt).
    control = without_sections(control_of(BENCHES / "dac.spice"), "* OFF-PATH TAIL OF DAC1",
                               "* NOISE OF DAC1'S CURRENT", BENCHES / "dac.spice")
    text = deck("model: DAC levels, delay and noise", env, circuit_of(BENCHES / "dac.spice"),
                control, kit_cells=True, extra_includes=[CIRCUITS / "dac_unit.spice"])
    folder = Path(env["SIGNOFF_DIR"])
    values = run_deck(folder, "dac", text)
    ip, in_, i2p, i2n, delay = bitstream.require(values, DAC_FIGURES)
    noise = read_columns(folder / "dac1_noise.txt", 2)
    levels = {"dac1_p_a": ip * 1e-6, "dac1_n_a": in_ * 1e-6,
              "dac2_n_a": i2p * 1e-6, "dac2_p_a": i2n * 1e-6, "dac_delay_ns": delay}
    return levels, (noise[:, 0], noise[:, 1])


def comparator(env):
    """Trip current and delay at 50 nA overdrive into the INT2-loaded node."""
    text = deck("model: comparator trip and delay", env, circuit_of(BENCHES / "comparator.spice"),
                control_of(BENCHES / "comparator.spice"), kit_cells=True,
                extra_includes=[CIRCUITS / "dac_unit.spice"])
    values = run_deck(Path(env["SIGNOFF_DIR"]), "comparator", text)
    trip, rise, fall = bitstream.require(values, ("trip_na", "delay_rise_ns", "delay_fall_ns"))
    return {"cmp_trip_a": trip * 1e-9, "cmp_delay_ns": (rise + fall) / 2}


FLIP_FLOP_CIRCUIT = [
    "vsup vdd 0 {vdd}",
    "vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n 389.625n 781.25n)",
    "rclk clksrc clk 200",
    "vd dsrc 0 pulse(0 {vdd} 400n 1n 1n 780n 1562.5n)",
    "rd dsrc d 1k",
    "xclk clk 0 0 vdd vdd clkb sky130_fd_sc_hd__clkbuf_1",
    "xdff clkb d 0 0 vdd vdd bit sky130_fd_sc_hd__dfxtp_1",
    "xinv bit 0 0 vdd vdd bit_b sky130_fd_sc_hd__inv_1",
    "xout bit 0 0 vdd vdd dout sky130_fd_sc_hd__buf_1",
    "cwc clkb 0 5f",
    "cwb bit 0 60f",
    "cwbb bit_b 0 60f",
    "cwd dout 0 20f",
]


def flip_flop(env):
    """Clock to Q of the kit flip-flop as the modulator drives and loads it, both Q edges."""
    # The loop benches' tolerances, which resolve the cell's edges in steps of a few ps.
    control = [
        "option method=gear reltol=1e-3 chgtol=1e-16 trtol=1",
        "tran 0.1n 3.2u",
        "let half = v(vdd)[0] / 2",
        "meas tran t_clk_rise when v(clk) = $&half rise=2",
        "meas tran t_q_rise when v(bit) = $&half rise=1",
        "meas tran t_clk_fall_edge when v(clk) = $&half rise=3",
        "meas tran t_q_fall when v(bit) = $&half fall=1",
        "let cq_rise_ns = (t_q_rise - t_clk_rise) * 1e9",
        "let cq_fall_ns = (t_q_fall - t_clk_fall_edge) * 1e9",
        "print cq_rise_ns cq_fall_ns",
    ]
    text = deck("model: flip-flop clock to Q", env, FLIP_FLOP_CIRCUIT, control, kit_cells=True)
    values = run_deck(Path(env["SIGNOFF_DIR"]), "flip_flop", text)
    rise, fall = bitstream.require(values, ("cq_rise_ns", "cq_fall_ns"))
    if not (0 < rise < 5 and 0 < fall < 5):
        raise ModelError(f"flip-flop clock to Q of {rise:.3g} and {fall:.3g} ns is no decision")
    return (rise + fall) / 2
