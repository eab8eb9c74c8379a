#!/usr/bin/env python3
"""calibration: OTA1's offset before and after the power-up calibration, one mismatch sample."""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import fanrise_meas as fm  # noqa: E402
import fanrise_model as model  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "rtl", "fr_cal.sv"),
           os.path.join(ROOT, "model", "fr_model.sv"),
           os.path.join(ROOT, "benches", "calibration_tb.sv")]
MID = 64
RESULT = re.compile(r"^calibration_tb: code (\d+) cycles (\d+)$", re.M)


def params_from_env():
    p = {k: fm.env("SIGNOFF_" + k.upper()) for k in ("corner", "header", "netlist", "dir")}
    for k in ("vdd", "vcm", "vrefp", "vrefn", "ibias"):
        try:
            p[k] = float(fm.env("SIGNOFF_" + k.upper()))
        except ValueError:
            raise fm.MeasError(f"SIGNOFF_{k.upper()} is not a number")
    return p


def build(work):
    """fr_cal with fr_model under Icarus; returns the command that runs it.  Icarus
    compiles in under a second, where Verilator took about 10 s of each run's minute
    (the search itself runs under a second in either)."""
    vvp = os.path.join(work, "calibration.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-s", "calibration_tb", "-o", vvp] + SOURCES,
                       cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    with open(os.path.join(work, "iverilog.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or not os.path.isfile(vvp):
        raise fm.MeasError(f"Icarus build failed: {(r.stdout + r.stderr).strip()[-300:]}")
    return ["vvp", "-n", vvp]


def parse_result(text):
    """(code, cycles) from the testbench's output; exactly one result line."""
    found = RESULT.findall(text)
    if len(found) != 1:
        raise fm.MeasError(f"{len(found)} result lines from the calibration run")
    code, cycles = int(found[0][0]), int(found[0][1])
    if not 0 <= code < 128:
        raise fm.MeasError(f"code {code} outside 0..127")
    return code, cycles


def offsets(table, code, mid=MID):
    """(before, after) in mV: the offset at mid-code and at the calibrated code."""
    if len(table) != 128:
        raise fm.MeasError("the trim table needs 128 offsets")
    return float(table[mid]), float(table[code])


def main():
    try:
        p = params_from_env()
        params = model.block_parameters(p)
        work = os.path.join(p["dir"], "calibration")
        os.makedirs(work, exist_ok=True)
        cmd = build(work)
        param_path = os.path.join(work, "model.params")
        model.write_parameters(params, param_path)
        r = subprocess.run(cmd + [f"+model_params={param_path}", "+model_seed=1"], cwd=work,
                           stdin=subprocess.DEVNULL, capture_output=True, text=True)
        with open(os.path.join(work, "run.log"), "w") as f:
            f.write(r.stdout + r.stderr)
        if r.returncode != 0:
            raise fm.MeasError(f"calibration run exited {r.returncode}: "
                               f"{(r.stdout + r.stderr).strip()[-300:]}")
        code, cycles = parse_result(r.stdout)
        before, after = offsets(params["trim_offset_mv"], code)
    except (fm.MeasError, OSError) as e:
        print(f"calibration: FAILED: {e}", file=sys.stderr)
        return 1
    print(f"offset_before_mv = {before:.6g}")
    print(f"offset_after_signed_mv = {after:.6g}")
    print(f"offset_after_mv = {abs(after):.6g}")
    print(f"code = {code}")
    print(f"cal_cycles = {cycles}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
