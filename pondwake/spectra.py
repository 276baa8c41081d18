"""The noise bench's spectra reduced to one density per block, and the small
table (CSV with '#' comment lines) that holds them for the datasheet's plot.

ngspice's noise1 plot holds 'frequency', 'onoise_spectrum' (the output noise
density at TRIG, V/sqrt(Hz)) and, for each device, its total 'onoise_<dev>'
with its components beside it (pondwake.measure.noise_totals picks the
totals). A block's density is the square root of the sum of its devices'
total power densities; the block is the instance name after '<top>.' (x
prefix dropped), 'bench' for devices outside the macro.

Every function raises SpectraError on input it cannot use (a missing
vector, a non-finite or negative density, frequencies that do not rise, a
sum of the blocks that does not give ngspice's own total, a table whose
columns or numbers are garbled): a plot is never drawn from a broken run.
"""

from __future__ import annotations

import math

import numpy as np

from pondwake import measure as m


class SpectraError(ValueError):
    """The spectra or the table cannot be used."""


def block_spectra(names, data, top="xdut", rtol=0.02):
    """Per-block output noise densities from a noise1 plot (read_ascii_raw).

    Returns (f, total, blocks): the frequencies (Hz), onoise_spectrum and
    {block: density} (V/sqrt(Hz)), blocks in falling order of their
    integrated power. Raises SpectraError when a vector is missing or not
    finite, or when the blocks' summed power differs from onoise_spectrum's
    by more than rtol at any frequency (a device counted twice or missed)."""
    for n in ("frequency", "onoise_spectrum"):
        if n not in names:
            raise SpectraError(f"no vector {n}")
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SpectraError("data do not match the vector names")
    f = data[:, names.index("frequency")]
    total = data[:, names.index("onoise_spectrum")]
    if f.size < 2 or not np.all(np.isfinite(f)) or np.any(np.diff(f) <= 0):
        raise SpectraError("frequency must rise over at least two finite points")
    if not np.all(np.isfinite(total)) or np.any(total < 0):
        raise SpectraError("onoise_spectrum is not finite and non-negative")
    power = {}
    for k in m.noise_totals(names):
        dev = names[k][len("onoise_"):]
        blk = m.noise_block(dev, top)
        d = data[:, k]
        if not np.all(np.isfinite(d)) or np.any(d < 0):
            raise SpectraError(f"density of {dev} is not finite and non-negative")
        power[blk] = power.get(blk, 0.0) + d * d
    if not power:
        raise SpectraError("no device spectra")
    summed = sum(power.values())
    ref = total * total
    bad = np.abs(summed - ref) > rtol * np.maximum(ref, 1e-300)
    if np.any(bad):
        i = int(np.argmax(bad))
        raise SpectraError(f"the blocks' power {summed[i]:.4g} V^2/Hz against onoise_spectrum's "
                           f"{ref[i]:.4g} at {f[i]:.4g} Hz")
    order = sorted(power, key=lambda b: -float(np.trapezoid(power[b], f) if hasattr(np, "trapezoid")
                                               else np.trapz(power[b], f)))
    return f, total, {b: np.sqrt(power[b]) for b in order}


def write_table(path, f, total, blocks, comments):
    """Write the CSV: '# ' comment lines, a header 'freq_hz,total,<blocks>',
    one row a frequency (densities in V/sqrt(Hz), 5 significant digits)."""
    cols = ["freq_hz", "total"] + list(blocks)
    with open(path, "w") as fh:
        for c in comments:
            fh.write(f"# {c}\n")
        fh.write(",".join(cols) + "\n")
        for i in range(len(f)):
            row = [f[i], total[i]] + [blocks[b][i] for b in blocks]
            fh.write(",".join(f"{x:.5g}" for x in row) + "\n")


def read_table(path):
    """Read a table written by write_table.

    Returns (comments, f, total, {block: density}). Raises SpectraError on a
    missing file, no header, a row with the wrong count or a value that is
    not a finite non-negative number, or frequencies that do not rise."""
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as e:
        raise SpectraError(f"cannot read {path}: {e}") from e
    comments = [ln[1:].strip() for ln in lines if ln.startswith("#")]
    rows = [ln for ln in lines if ln.strip() and not ln.startswith("#")]
    if not rows or rows[0].split(",")[:2] != ["freq_hz", "total"]:
        raise SpectraError(f"{path}: no header 'freq_hz,total,...'")
    cols = rows[0].split(",")
    vals = []
    for n, ln in enumerate(rows[1:], 2):
        parts = ln.split(",")
        if len(parts) != len(cols):
            raise SpectraError(f"{path}: row {n} has {len(parts)} values, {len(cols)} columns")
        try:
            v = [float(p) for p in parts]
        except ValueError as e:
            raise SpectraError(f"{path}: row {n}: {e}") from e
        if not all(math.isfinite(x) and x >= 0 for x in v):
            raise SpectraError(f"{path}: row {n}: a value is not finite and non-negative")
        vals.append(v)
    if len(vals) < 2:
        raise SpectraError(f"{path}: fewer than two rows")
    a = np.array(vals)
    if np.any(np.diff(a[:, 0]) <= 0):
        raise SpectraError(f"{path}: frequencies do not rise")
    return comments, a[:, 0], a[:, 1], {c: a[:, k] for k, c in enumerate(cols) if k >= 2}


def integrated_rms(f, density):
    """rms (V) of a density (V/sqrt(Hz)) over f, by the trapezoid rule on the
    power density."""
    p = np.asarray(density, dtype=float) ** 2
    f = np.asarray(f, dtype=float)
    s = float(np.trapezoid(p, f) if hasattr(np, "trapezoid") else np.trapz(p, f))
    return math.sqrt(s)
