# Supply ripple sidebands of the ripple bench

import os
import sys
from pathlib import Path

import numpy as np

SAMPLES = 5000
STEP = 12.5e-12
START = 62.5e-9
CARRIER_BIN = 153


def read_record(path, node="v(rfout)"):
    """Time and voltage columns of a wrdata file with vector names."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no record {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["time", node]:
        raise ValueError(f"{path}: header is not 'time {node}'")
    if any(len(fields) != 2 for fields in lines[1:]):
        raise ValueError(f"{path}: a row without exactly two columns")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number ({error})") from error
    if data.size == 0 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: empty, NaN or infinite")
    return data[:, 0], data[:, 1]


def check_grid(time, samples=SAMPLES, step=STEP, start=START):
    """Raise unless the record is exactly the coherent window."""
    time = np.asarray(time, dtype=float)
    if len(time) != samples:
        raise ValueError(f"{len(time)} samples, not {samples}")
    steps = np.diff(time)
    if np.max(np.abs(steps - step)) > 1e-6 * step:
        raise ValueError(f"steps from {steps.min():.6g} to {steps.max():.6g} s, not {step:g} s")
    if abs(time[0] - start) > 1e-3 * step:
        raise ValueError(f"record starts at {time[0]:.6g} s, not {start:g} s")


def sidebands_dbc(values, carrier_bin=CARRIER_BIN, offset=1):
    """Lower and upper sideband against the carrier, rectangular window, in dBc."""
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("record holds NaN or infinite values")
    spectrum = np.abs(np.fft.rfft(values))

    # Check that the carrier is the strongest line above the ripple bin
    carrier = spectrum[carrier_bin]
    if not carrier > 0 or np.argmax(spectrum[2:]) + 2 != carrier_bin:
        raise ValueError(f"carrier is not the strongest line at bin {carrier_bin}")

    sidebands = spectrum[[carrier_bin - offset, carrier_bin + offset]]
    if not np.all(sidebands > 0):
        raise ValueError("a sideband bin is exactly zero")
    low, high = 20 * np.log10(sidebands / carrier)
    return float(low), float(high)


def measure(path):
    """Sideband figures of one record, the larger first."""
    time, values = read_record(path)
    check_grid(time)
    low, high = sidebands_dbc(values)
    return {"sideband_dbc": max(low, high), "sideband_low_dbc": low, "sideband_high_dbc": high}


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"])
    print("reading ripple_rfout.txt", file=sys.stderr)
    try:
        figures = measure(folder / "ripple_rfout.txt")
    except (OSError, ValueError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
