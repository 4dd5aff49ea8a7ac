"""Runs the real-number model in Icarus with a parameter file and a stimulus, and reads its bits."""

import subprocess
from pathlib import Path

import numpy as np

from model_blocks import ModelError

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "hip_mirror.sv"
TESTBENCH = ROOT / "benches" / "model_tb.sv"
PERIOD_S = 781.25e-9
FS_HZ = 1 / PERIOD_S
ICARUS_MINUTES = 30

PARAMETERS = (
    "int1_gain", "int1_p1_hz", "int1_p2_hz", "int1_z1_hz", "int1_z2_hz",
    "int2_gain", "int2_p1_hz", "int2_p2_hz", "int2_z1_hz", "int2_z2_hz",
    "dac1_p_a", "dac1_n_a", "dac2_p_a", "dac2_n_a", "dac_delay_ns",
    "cmp_delay_ns", "cmp_trip_a",
)


def write_parameters(folder, parameters, noise_file=None, noise_seed=None, dac_noise_file=None,
                     dac_noise_seed=None):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"model parameters missing: {', '.join(missing)}")
    lines = [f"{name} {parameters[name]:.9g}" for name in PARAMETERS]
    if noise_file is not None:
        lines.append(f"noise_file {noise_file}")
        lines.append(f"noise_seed {noise_seed}")
    if dac_noise_file is not None:
        lines.append(f"dac_noise_file {dac_noise_file}")
        lines.append(f"dac_noise_seed {dac_noise_seed}")
    (Path(folder) / "model.params").write_text("\n".join(lines) + "\n")


def write_noise(folder, sequence, name="model_noise.txt"):
    path = Path(folder) / name
    np.savetxt(path, np.asarray(sequence), fmt="%.9e")
    return name


def compile_model(folder):
    folder = Path(folder)
    try:
        completed = subprocess.run(
            ["iverilog", "-g2012", "-o", "model_tb.vvp", str(MODEL), str(TESTBENCH)],
            cwd=folder, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise ModelError("iverilog is not on PATH") from None
    if completed.returncode != 0:
        raise ModelError(f"iverilog failed: {completed.stderr.strip()}")


def run_model(folder, name, periods, level_a=0.0, step_a=None, step_period=0, tone_a=0.0,
              tone_hz=0.0):
    """Bits (+-1) of one model run; the model's own failures stop the run."""
    folder = Path(folder)
    if not (folder / "model_tb.vvp").is_file():
        compile_model(folder)
    bits_name = f"{name}.bits"
    arguments = ["vvp", "-n", "model_tb.vvp", f"+bits={bits_name}", f"+periods={periods}",
                 f"+level={level_a:.12g}", f"+tone={tone_a:.12g}", f"+tone_hz={tone_hz:.12g}"]
    if step_a is not None:
        arguments += [f"+step={step_a:.12g}", f"+step_period={step_period}"]
    try:
        completed = subprocess.run(arguments, cwd=folder, capture_output=True, text=True,
                                   timeout=60 * ICARUS_MINUTES)
    except FileNotFoundError:
        raise ModelError("vvp is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: the model ran over {ICARUS_MINUTES} minutes") from None
    log = completed.stdout + completed.stderr
    (folder / f"{name}.log").write_text(log)
    if completed.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise ModelError(f"{name}: the model run failed (see {name}.log)")
    return read_bits(folder / bits_name, periods)


def read_bits(path, periods):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name}: no such file")
    text = path.read_text().split()
    if len(text) != periods:
        raise ModelError(f"{path.name}: {len(text)} bits, {periods} expected")
    if any(word not in ("0", "1") for word in text):
        raise ModelError(f"{path.name}: a bit that is neither 0 nor 1")
    return np.where(np.array(text) == "1", 1.0, -1.0)
