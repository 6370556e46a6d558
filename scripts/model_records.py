#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_records.py: the model's KVCO over every code and spread search
# ----------------------------------------------------------------------------
import argparse
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import kawvo_meas as km  # noqa: E402
import model_bench as mb  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
VC = [round(0.3 + 0.1 * k, 1) for k in range(13)]      # 0.3 .. 1.5 V
SPREAD = [-0.06, -0.04, -0.02, 0.0, 0.02, 0.04, 0.06]   # coil L, relative


def read_params(path):
    """kawvo_vco.params of a model bench run: parameters and the corner's supply."""
    if not os.path.isfile(path):
        raise km.MeasError(f"{path}: no such file (run the model bench first)")
    p = {}
    for ln in open(path).read().splitlines():
        if ln.startswith("*") or not ln.strip():
            continue
        for tok in ln.split():
            k, _, v = tok.partition("=")
            if not v:
                raise km.MeasError(f"{path}: garbled '{tok}'")
            p[k] = float(v)
    need = {"l", "gc", "cfix", "cb0", "cb1", "cb2", "cb3", "vref", "cv1", "cv2", "cv3",
            "dcls", "gl", "isat", "vlim", "vdd"}
    if need - set(p):
        raise km.MeasError(f"{path}: missing {', '.join(sorted(need - set(p)))}")
    return p


def kvco_table(p, vdd):
    """f(code, vctrl) on the model, and each code's KVCO variation over 0.4-1.4 V."""
    rows = []
    for code in range(16):
        f = [mb.model_run(p, vdd, code, v, "rec_kvco")[0] for v in VC]
        inner = [(v, x) for v, x in zip(VC, f) if 0.4 - 1e-9 <= v <= 1.4 + 1e-9]
        var = km.kvco_var_pct([v for v, _ in inner], [x for _, x in inner])
        k_mean = (inner[-1][1] - inner[0][1]) / (inner[-1][0] - inner[0][0])
        rows.append((code, f, var, k_mean))
    return rows


def spread_table(p, vdd):
    """The 128-cycle search and its frequency error with the coil's L spread."""
    rows = []
    for s in SPREAD:
        q = dict(p, l=p["l"] * (1 + s))
        try:
            code, done, err, _ = mb.model_search(q, vdd)
            if not done or err:
                rows.append((s, code, None, f"done {int(done)} error {int(err)}"))
                continue
            f = mb.model_run(q, vdd, code, mb.VREF, "rec_cal")[0]
            rows.append((s, code, f, ""))
        except km.MeasError as exc:
            rows.append((s, None, None, str(exc)))
    return rows


def corner_lines(run, out, c):
    """One corner's section: runs in its own folder (one process a corner)."""
    d = os.path.abspath(os.path.join(run, "spec", "model", c))
    p = read_params(os.path.join(d, "kawvo_vco.params"))
    vdd = p.pop("vdd")
    work = os.path.abspath(os.path.join("build", "records", "model_records", c))
    os.makedirs(work, exist_ok=True)
    os.environ["SIGNOFF_DIR"] = work
    kv = kvco_table(p, vdd)
    lines = [f"## {c}", "", "Frequency (MHz) at each code and control; KVCO variation "
             "over 0.4-1.4 V (limit 30%, on transistors for codes 0, 8, 15).", "",
             "| code | " + " | ".join(f"{v:g} V" for v in VC) + " | KVCO MHz/V | var % |",
             "|---" * (len(VC) + 3) + "|"]
    for code, f, var, k in kv:
        lines.append(f"| {code} | " + " | ".join(f"{x / 1e6:.1f}" for x in f)
                     + f" | {k / 1e6:.1f} | {var:.1f} |")
    worst = max(kv, key=lambda r: r[2])
    lines += ["", f"Largest KVCO variation: {worst[2]:.1f}% (code {worst[0]}).", "",
              "The 128-cycle search with the coil's L spread (cal_model limit 4 MHz):", "",
              "| L spread | code | f at 0.9 V, MHz | error, MHz | note |",
              "|---|---|---|---|---|"]
    for s, code, f, note in spread_table(p, vdd):
        fs = f"{f / 1e6:.2f}" if f else "-"
        es = f"{abs(f - 400e6) / 1e6:.2f}" if f else "-"
        miss = " (over 4 MHz)" if f and abs(f - 400e6) > 4e6 else ""
        lines.append(f"| {s * 100:+.0f}% | {code if code is not None else '-'} | {fs} | "
                     f"{es}{miss} | {note} |")
    return lines + [""]


def main():
    from concurrent.futures import ProcessPoolExecutor
    ap = argparse.ArgumentParser(description="the model's KVCO and spread records")
    ap.add_argument("run", help="model bench run folder (holding spec/model/CORNER)")
    ap.add_argument("out", help="markdown record to write")
    ap.add_argument("--about", help="the run that fitted the parameters, for the record")
    a = ap.parse_args()
    lines = ["<!-- model_records.md: written by scripts/model_records.py (make "
             "model-records) -->", "# Model records", "",
             f"Model parameters from the model bench of {a.about or a.run} (fitted on the extracted "
             "core with schematic bias, buffer and divider). Every figure below is from the "
             "model (model/kawvo_vco.va), not from transistors; the searches use Gear "
             "integration, the frequencies the default. The KVCO variation comes from one cubic "
             "C(vctrl), fitted on driven runs at code 8 and the running amplitude and applied "
             "to every code; the transistor kvco bench (row kvco_linearity) reads codes 0, 8 "
             "and 15 of the design. These tables record the model, not the design."]
    with ProcessPoolExecutor(max_workers=len(CORNERS)) as ex:
        parts = list(ex.map(corner_lines, [a.run] * 4, [a.out] * 4, CORNERS))
    failed = sum(ln.count(" | - | - | - | ") for part in parts for ln in part)
    lines += [f"Searches that did not end with done and no error: {failed} of "
              f"{len(SPREAD) * len(CORNERS)}.", ""]
    for part in parts:
        lines += part
    with open(a.out, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    print(f"wrote {a.out}")


if __name__ == "__main__":
    try:
        main()
    except (km.MeasError, OSError) as exc:
        print(f"model_records: error: {exc}", file=sys.stderr)
        sys.exit(2)
