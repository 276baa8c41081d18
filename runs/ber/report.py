"""make ber, step 3: BER against input level from the model (pondwake/model.py)
with the parameter sets that make ber recorded (runs/model_params.json), the
trim bench's recorded trip points (runs/trim_mismatch.md) and the noise
bench's rms at TRIG. Writes runs/ber.md and doc/ber.png.

Usage: report.py runs/model_params.json runs/trim_mismatch.md runs/ber.md doc/ber.png

What the model takes, corner by corner:
- the pulses at TRIG of a Manchester frame (FRAME_BITS, 2 kbit/s) after
  silence, through the corner's chain (its linear transfer H), per ampere of
  rectified current: at each envelope edge the furthest excursion from rest
  in the edge's direction before the next edge; the smallest over the frame's
  on edges and over its off edges are the edges that decide;
- the rectified current of the law at the corner (I_DET, U_T, c_mi) for the
  RFIN amplitude v: the pulses scale with v^2;
- thresholds VH - VREF and VREF - VL: trimmed, 20 mV plus half an LSB (the
  largest trim residue; LSB: the mean of the trim bench's seg_h0, seg_l0);
  untrimmed, the nominal code's mean plus 3 sigma of the 30 samples (hi8,
  lo8). Both are the trim bench's tt figures (27 C); the drift to the
  corner's temperature (drift rows) is not added;
- noise: the noise bench's rms at TRIG at the corner's process and supply,
  at 70 C as the noise row runs it (tt and ss_cold not run at their own 27
  and 0 C), Gaussian; its crossings of a threshold with no signal at
  the rate of Rice's formula with the rms frequency of white current noise
  at DET through H.
The BER is model.ber's (each edge that decides must trip); the decoder's
timing is not modelled. dBm is the available power of the 50 ohm source
through the L-match, model.LMATCH_GAIN (a single constant; see there).
"""
import json
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from pondwake import model as M  # noqa: E402

TB = 500e-6
# 32 bits of a fixed pseudo-random draw (numpy default_rng(2024)), after a
# "1010" preamble: runs of equal bits and alternations both occur
FRAME_BITS = "1010" + "".join(str(b) for b in np.random.default_rng(2024).integers(0, 2, 32))
TARGET_V = 20e-3
LEVELS_MV = np.round(np.arange(2.0, 12.01, 0.05), 3)
TABLE_MV = (3.0, 4.0, 5.0, 6.0, 8.0, 10.0)
FLOOR = 1e-15


def decide_units(p):
    """Smallest on-edge and off-edge pulse at TRIG per ampere of rectified
    current over the frame, and the frame's count of edges."""
    t, y, edges = M.manchester_response(p, FRAME_BITS, tb=TB)
    ons, offs = M.edge_amplitudes(t, y, edges)
    return min(ons), min(offs), len(edges)


def ber_at(p, units, v, vh, vl, sigma, f_rms):
    di = M.rectified_current(p.i_det, v, p.temp_c, p.c_mi)
    return M.ber(units[0] * di, units[1] * di, vh, vl, sigma, f_rms=f_rms, tb=TB)


def level_for(p, units, target, vh, vl, sigma, f_rms):
    """The RFIN amplitude (V) where the BER falls to target (bisection in log v)."""
    lo, hi = 0.2e-3, 100e-3
    if ber_at(p, units, hi, vh, vl, sigma, f_rms) > target or ber_at(p, units, lo, vh, vl, sigma, f_rms) < target:
        raise M.ModelError(f"BER {target:g} is not crossed between {lo} and {hi} V")
    for _ in range(80):
        mid = math.sqrt(lo * hi)
        if ber_at(p, units, mid, vh, vl, sigma, f_rms) > target:
            lo = mid
        else:
            hi = mid
    return hi


def main():
    if len(sys.argv) != 5:
        sys.exit(__doc__.splitlines()[6])
    params_path, trim_path, md_path, png_path = sys.argv[1:]
    try:
        sets = M.load_params(params_path)
        trip = M.read_trip_table(trim_path)
        lsb_h = float(np.mean(trip["seg_h0"])) * 1e-3
        lsb_l = float(np.mean(trip["seg_l0"])) * 1e-3
        thr = {
            "trimmed": (TARGET_V + lsb_h / 2, TARGET_V + lsb_l / 2),
            "untrimmed 3 sigma": ((np.mean(trip["hi8"]) + 3 * np.std(trip["hi8"], ddof=1)) * 1e-3,
                                  (np.mean(trip["lo8"]) + 3 * np.std(trip["lo8"], ddof=1)) * 1e-3),
        }
        rows, curves, levels = [], {}, []
        for name in ("tt", "ss_cold", "ff_hot"):
            if name not in sets:
                raise M.ModelError(f"{params_path}: no corner {name}")
            p, rec = sets[name]
            for key in ("vn_mv", "noise_temp_c", "model_on", "model_off", "tr_on", "tr_off", "v_rf",
                        "step_err_pct"):
                if key not in rec:
                    raise M.ModelError(f"{params_path}: corner {name} has no {key}")
            sigma = M._num("vn_mv", rec["vn_mv"], positive=True) * 1e-3
            units = decide_units(p)
            f_rms = M.noise_band_rms_hz(p)
            di10 = M.rectified_current(p.i_det, 10e-3, p.temp_c, p.c_mi)
            rows.append((name, p, rec, units, f_rms, di10, sigma))
            for tname, (vh, vl) in thr.items():
                curves[name, tname] = [ber_at(p, units, v * 1e-3, vh, vl, sigma, f_rms) for v in LEVELS_MV]
                levels.append((name, tname, [level_for(p, units, tgt, vh, vl, sigma, f_rms)
                                             for tgt in (1e-3, 1e-6, 1e-9)],
                               [ber_at(p, units, v * 1e-3, vh, vl, sigma, f_rms) for v in TABLE_MV]))
    except M.ModelError as e:
        sys.exit(f"report: {e}")
    with open(params_path) as f:
        source = json.load(f).get("source", "?")
    out = ["# BER against input level (model)", "",
           "Generated by `make ber` (runs/ber/report.py) from runs/model_params.json (the model bench's and "
           "the noise bench's runs that make ber recorded) and runs/trim_mismatch.md (the trim bench's "
           "30-sample schematic run at tt); do not edit. Plot: doc/ber.png.", "",
           f"Runs: {source}.", "",
           "Figures are the **model**'s (pondwake/model.py) with parameters from those block simulations; "
           "noise: the noise bench's rms at TRIG from .noise (an estimate: ngspice's devices are silent in "
           "transient), at 70 C as its row runs it, at each corner's process and supply. The frame: "
           f"`{FRAME_BITS}` at {1 / TB / 1e3:g} kbit/s after silence; the decisive pulses are the smallest "
           "on-edge and off-edge pulses over the frame. Thresholds (trim bench, tt 27 C): trimmed "
           f"{thr['trimmed'][0] * 1e3:.3f} / {thr['trimmed'][1] * 1e3:.3f} mV (20 mV plus half the mean LSB "
           f"{lsb_h * 1e3:.3f} / {lsb_l * 1e3:.3f} mV, VH - VREF / VREF - VL); untrimmed "
           f"{thr['untrimmed 3 sigma'][0] * 1e3:.3f} / {thr['untrimmed 3 sigma'][1] * 1e3:.3f} mV (the nominal "
           "code's mean + 3 sigma). Drift from 27 C to the corner's temperature is not added. The law is "
           "applied at the RFIN amplitude whatever the carrier (quasi-static; the rfscale fixture's "
           "868 MHz / 2 MHz scale, 0.99-1.08 in CI's runs, is not applied). dBm: available power of the "
           f"50 ohm source through the L-match, voltage gain {M.LMATCH_GAIN} (model.LMATCH_GAIN, the rf "
           "bench's tt figure for the product's fixed match). The trimmed "
           "curves level off where the noise's own crossings of the thresholds (Rice) take over; the "
           "untrimmed thresholds lie further from rest, so their floor lies lower.", "",
           "## Parameters (model bench) and the decisive pulses", "",
           "| corner | T (C) | I_DET (nA) | c_mi | R_DET (Mohm) | G | k | f_lo (Hz) | f_p1, f_p2 (kHz) "
           "| burst steps on / off at the bench's tone, model; transistors (mV) | step_err (%) "
           "| dI at 10 mV (pA) | decisive on / off pulses of the frame at 10 mV (mV) | noise (mV rms, T) "
           "| noise band f_rms (kHz) |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, p, rec, units, f_rms, di10, sigma in rows:
        out.append(f"| {name} | {p.temp_c:g} | {p.i_det * 1e9:.3f} | {p.c_mi:.3f} | {p.r_det / 1e6:.1f} | "
                   f"{p.g:.3f} | {p.k:.4f} | {p.f_lo:.0f} | {p.f_p1 / 1e3:.2f}, {p.f_p2 / 1e3:.1f} | "
                   f"{rec['model_on'] * 1e3:.1f} / {rec['model_off'] * 1e3:.1f}; "
                   f"{rec['tr_on'] * 1e3:.1f} / {rec['tr_off'] * 1e3:.1f} ({rec['v_rf'] * 1e3:.2f} mV) | "
                   f"{rec['step_err_pct']:.2f} | "
                   f"{di10 * 1e12:.1f} | {units[0] * di10 * 1e3:.1f} / {units[1] * di10 * 1e3:.1f} | "
                   f"{sigma * 1e3:.3f} ({rec['noise_temp_c']:g} C) | {f_rms / 1e3:.2f} |")
    out += ["", "## Input level for a BER", "",
            "| corner | thresholds | BER 1e-3: mV at RFIN (dBm) | BER 1e-6 | BER 1e-9 |", "|---|---|---|---|---|"]
    for name, tname, lv, _ in levels:
        cells = " | ".join(f"{v * 1e3:.2f} ({M.dbm_at_source(v):.1f})" for v in lv)
        out.append(f"| {name} | {tname} | {cells} |")
    out += ["", "## BER at input levels", "",
            "| corner | thresholds | " + " | ".join(f"{v:g} mV ({M.dbm_at_source(v * 1e-3):.1f} dBm)"
                                                 for v in TABLE_MV) + " |",
            "|---|---|" + "---|" * len(TABLE_MV)]
    for name, tname, _, bs in levels:
        out.append(f"| {name} | {tname} | " + " | ".join(f"{max(b, FLOOR):.2g}" if b >= FLOOR else f"< {FLOOR:g}"
                                                        for b in bs) + " |")
    out.append("")
    with open(md_path, "w") as f:
        f.write("\n".join(out))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    colours = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
    for (name, tname), bs in curves.items():
        ax.semilogy(LEVELS_MV, np.maximum(bs, FLOOR), color=colours[name],
                    linestyle="-" if tname == "trimmed" else "--", label=f"{name}, {tname}")
    ax.set_ylim(1e-12, 1.0)
    ax.set_xlabel("tone at RFIN (mV peak)")
    ax.set_ylabel("bit error probability (model)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    # the top axis: dBm ticks placed at their RFIN amplitudes
    ax.set_xlim(LEVELS_MV[0], LEVELS_MV[-1])
    sec = ax.twiny()
    sec.set_xlim(ax.get_xlim())
    dbm = np.arange(math.ceil(M.dbm_at_source(LEVELS_MV[0] * 1e-3)), M.dbm_at_source(LEVELS_MV[-1] * 1e-3), 2.0)
    sec.set_xticks([1e3 * M.LMATCH_GAIN * math.sqrt(8 * M.R_SOURCE * 1e-3 * 10 ** (d / 10)) for d in dbm])
    sec.set_xticklabels([f"{d:g}" for d in dbm], fontsize=8)
    sec.set_xlabel(f"available power of the 50 ohm source, L-match gain {M.LMATCH_GAIN} (dBm)", fontsize=8)
    fig.text(0.01, 0.01, "pondwake, model (make ber; runs/ber.md)", fontsize=7, color="0.4")
    fig.tight_layout()
    fig.savefig(png_path, metadata={"Description": "Generated by make ber (runs/ber/report.py) from "
                                                    "runs/model_params.json: BER from the model"})
    print(f"report: wrote {md_path} and {png_path}")


if __name__ == "__main__":
    main()
