# S-parameter metrics

from pathlib import Path

import numpy as np

REFERENCE_OHMS = 50.0


def load_touchstone(path):
    """Read a two-port Touchstone file; return frequency (Hz) and S as an (N, 2, 2) array."""
    import skrf

    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no Touchstone file {path}")

    # Wrap the reader, because scikit-rf fails in many ways on a bad file
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ValueError(f"{path}: unreadable Touchstone file ({error})") from error

    frequency = np.asarray(network.f, dtype=float)
    s = np.asarray(network.s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2) or s.shape[0] == 0:
        raise ValueError(f"{path}: not a two-port file with data")
    if not np.allclose(network.z0, REFERENCE_OHMS):
        raise ValueError(f"{path}: reference impedance is not {REFERENCE_OHMS} ohm")
    check_data(frequency, s, str(path))
    return frequency, s


def check_data(frequency, s, source="S-parameters"):
    """Raise unless the sweep is finite, positive and ascending."""
    frequency = np.asarray(frequency, dtype=float)
    s = np.asarray(s, dtype=complex)
    if frequency.ndim != 1 or s.shape != (len(frequency), 2, 2) or len(frequency) == 0:
        raise ValueError(f"{source}: frequency and S do not match")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(s))):
        raise ValueError(f"{source}: NaN or infinite value")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) < 0):
        raise ValueError(f"{source}: frequencies not positive and ascending")


def merge(*sweeps):
    """Join (frequency, S) sweeps into one sweep in frequency order."""
    frequency = np.concatenate([np.asarray(f, dtype=float) for f, _ in sweeps])
    s = np.concatenate([np.asarray(x, dtype=complex) for _, x in sweeps])
    order = np.argsort(frequency, kind="stable")
    return frequency[order], s[order]


def _index_at(frequency, target):
    matches = np.flatnonzero(np.abs(frequency - target) <= 1e-6 * target)
    if len(matches) == 0:
        raise ValueError(f"no point at {target / 1e9:.4f} GHz in the sweep")
    return matches[0]


def _band(frequency, low, high):
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(
            f"sweep {frequency[0] / 1e9:.4g} to {frequency[-1] / 1e9:.4g} GHz"
            f" does not cover {low / 1e9:.4g} to {high / 1e9:.4g} GHz")
    return (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))


def db(value):
    magnitude = np.abs(value)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise ValueError("no finite dB value of a zero or non-finite magnitude")
    return 20 * np.log10(magnitude)


def s21_db_at(frequency, s, target):
    """S21 in dB at a frequency that must be a point of the sweep."""
    check_data(frequency, s)
    return float(db(s[_index_at(frequency, target), 1, 0]))


def worst_s11_db(frequency, s, low, high):
    """Highest S11 in dB over the band, which the sweep must cover."""
    check_data(frequency, s)
    return float(np.max(db(s[_band(frequency, low, high), 0, 0])))


def worst_s22_db(frequency, s, low, high):
    """Highest S22 in dB over the band, which the sweep must cover."""
    check_data(frequency, s)
    return float(np.max(db(s[_band(frequency, low, high), 1, 1])))


def rollett_mu(s):
    """Rollett mu1 for an (N, 2, 2) array, the distance from the origin to the nearest unstable load."""
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def least_mu(frequency, s, low, high):
    """Least mu over the band, with its frequency (Hz) and 1/|S22| there, its upper bound."""
    check_data(frequency, s)
    inside = np.flatnonzero(_band(frequency, low, high))
    mu = rollett_mu(s[inside])
    if not np.all(np.isfinite(mu)):
        raise ValueError("mu is not finite")
    where = inside[int(np.argmin(mu))]
    return float(np.min(mu)), float(frequency[where]), float(1 / abs(s[where, 1, 1]))


def input_impedance(s11, reference=REFERENCE_OHMS):
    s11 = complex(s11)
    if not np.isfinite(s11) or s11 == 1:
        raise ValueError(f"no input impedance for S11 = {s11}")
    return reference * (1 + s11) / (1 - s11)


def impedance_at(frequency, s, target):
    check_data(frequency, s)
    return input_impedance(s[_index_at(frequency, target), 0, 0])


def computed_step_db(output_units, impedance_full, impedance_mode,
                     total_units=4, source=REFERENCE_OHMS):
    """Gain step from full power: output share times the change of the input loop."""
    # The output current is n_out*gm_unit*Vgs, and with the gate capacitance held equal
    # across modes Vgs at the input resonance scales as 1/|Rs + Zin|.
    share = output_units / total_units
    ratio = abs(source + impedance_full) / abs(source + impedance_mode)
    if not (share > 0 and np.isfinite(ratio) and ratio > 0):
        raise ValueError("computed step has no finite value")
    return float(20 * np.log10(share * ratio))


def lowest(values):
    """Entry with the lowest value of a {form: value} mapping, as (form, value)."""
    return _pick(values, min)


def highest(values):
    """Entry with the highest value of a {form: value} mapping, as (form, value)."""
    return _pick(values, max)


def _pick(values, choose):
    if not values:
        raise ValueError("nothing to pick from")
    for form, value in values.items():
        if not np.isfinite(value):
            raise ValueError(f"{form}: value is not finite")
    form = choose(values, key=lambda key: values[key])
    return form, values[form]
