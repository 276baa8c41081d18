"""make ber, step 2: collect the model bench's parameter sets and the noise
bench's rms at TRIG, corner by corner, from the run folders of runs/ber/sim.sh,
into runs/model_params.json (the recorded file that runs/ber/report.py reads).

Usage: collect.py OUTDIR runs/model_params.json CORNER...
A corner whose model or noise run failed (exit code, no parameter set, no
vn_mv) stops the collection with an error: no figure is made up."""
import json
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from pondwake import model  # noqa: E402


def rc_ok(out, bench, corner):
    path = os.path.join(out, f"{bench}.{corner}.rc")
    try:
        rc = open(path).read().strip()
    except OSError:
        sys.exit(f"collect: no exit code {path}: the {bench} run at {corner} did not finish")
    if rc != "0":
        sys.exit(f"collect: the {bench} run at {corner} exited {rc} (see {out}/{bench}.{corner}.out)")


def noise_rms(out, corner):
    """vn_mv and the temperature of the noise run at the corner."""
    folder = os.path.join(out, f"noise.{corner}", "spec", "noise")
    logs = [os.path.join(dp, "run.log") for dp, _, fs in os.walk(folder) if "run.log" in fs]
    if len(logs) != 1:
        sys.exit(f"collect: {len(logs)} noise run logs under {folder}, not one")
    text = open(logs[0]).read()
    vn = re.findall(r"^vn_mv = (\S+)\s*$", text, re.M)
    temp = re.findall(r"^\.temp (\S+)", open(os.path.join(os.path.dirname(logs[0]), "run.sp")).read(), re.M)
    if len(vn) != 1 or len(temp) != 1:
        sys.exit(f"collect: {logs[0]}: no single vn_mv or .temp")
    return float(vn[0]), float(temp[0])


def main():
    out, dest, corners = sys.argv[1], sys.argv[2], sys.argv[3:]
    if not corners:
        sys.exit("collect: no corners given")
    rec = {}
    for c in corners:
        rc_ok(out, "model", c)
        rc_ok(out, "noise", c)
        path = os.path.join(out, f"model.{c}", "spec", "model", c, "model_params.json")
        try:
            p = json.load(open(path))
        except (OSError, json.JSONDecodeError) as e:
            sys.exit(f"collect: {path}: {e}")
        try:
            model.ChainParams.from_dict(p)
        except model.ModelError as e:
            sys.exit(f"collect: {path}: {e}")
        if p["corner"] != c:
            sys.exit(f"collect: {path} holds corner {p['corner']}, not {c}")
        vn, t = noise_rms(out, c)
        p["vn_mv"], p["noise_temp_c"] = vn, t
        rec[c] = p
    # the commit that the runs were made from (make ber writes it before them)
    try:
        commit = open(os.path.join(out, "commit")).read().strip()
    except OSError:
        sys.exit(f"collect: no {out}/commit: the runs' commit is unknown")
    if not commit:
        sys.exit(f"collect: {out}/commit is empty")
    data = {"generated_by": "make ber (runs/ber/sim.sh, runs/ber/collect.py): do not edit",
            "source": (f"signoff sim signoff/pondwake.toml model and noise at each corner, commit {commit}; "
                       "schematic of det, ota, trig (the ladder extracted; ideal bias currents at the bias "
                       "block's corner levels) for model, the whole macro's schematic for noise"),
            "units": "SI (A, ohm, Hz, V, degrees C); vn_mv in mV rms at TRIG, 1 Hz - 1 MHz",
            "corners": rec}
    with open(dest, "w") as f:
        # generated_by first: the file says where it comes from in its first lines
        f.write("{\n" + ",\n".join(f" {json.dumps(k)}: " + json.dumps(data[k], indent=1, sort_keys=True)
                                    .replace("\n", "\n ") for k in data) + "\n}")
        f.write("\n")
    print(f"collect: wrote {dest} ({', '.join(corners)})")


if __name__ == "__main__":
    main()
