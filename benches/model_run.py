#!/usr/bin/env python3
"""model: the error model at one corner and mismatch sample, from its block runs."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.blocks import run_blocks  # noqa: E402
from model.tacora_model import ModelError, Sensor, T_SPAN, trim_error  # noqa: E402


def env_path(name: str) -> Path:
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"environment variable {name} is not set")
    return Path(value)


def main() -> str:
    header, netlist = env_path("SIGNOFF_HEADER"), env_path("SIGNOFF_NETLIST")
    run_dir = env_path("SIGNOFF_DIR")
    run_dir.mkdir(parents=True, exist_ok=True)
    sensor = Sensor(run_blocks(header, netlist, run_dir))
    b = sensor.blocks
    t_p, t_n = sensor.periods()
    readings = sensor.readings()
    errors = trim_error(T_SPAN, readings)
    with open(run_dir / "model_curve.csv", "w") as f:
        f.write("temp_c,period_ptat_us,period_ntc_us,mu,trim_err_c\n")
        for row in zip(T_SPAN, t_p * 1e6, t_n * 1e6, readings, errors):
            f.write(",".join(f"{v:.8g}" for v in row) + "\n")

    out = []
    for temp in (0, 27, 70):
        k = int(temp)
        out += [(f"vptat_v_t{temp}", float(sensor.level(temp, False))),
                (f"vntc_v_t{temp}", float(sensor.level(temp, True))),
                (f"period_ptat_us_t{temp}", t_p[k] * 1e6), (f"period_ntc_us_t{temp}", t_n[k] * 1e6),
                (f"iramp_eff_na_t{temp}", sensor.effective_i(temp, False) * 1e9),
                (f"jitter_ns_t{temp}", max(sensor.jitter(temp, False), sensor.jitter(temp, True)) * 1e9)]
    for k, temp in enumerate(b.loop_temps):
        out += [(f"vos_ptat_mv_t{temp}", b.ptat[k].v_os * 1e3), (f"vos_ntc_mv_t{temp}", b.ntc[k].v_os * 1e3),
                (f"td_ptat_us_t{temp}", b.ptat[k].t_d * 1e6), (f"td_ntc_us_t{temp}", b.ntc[k].t_d * 1e6),
                (f"cramp_pf_t{temp}", b.ptat[k].c_eff * 1e12),
                (f"leak_pa_t{temp}", float(max(abs(b.leak[k]))) * 1e12)]
    t2, t1, remote = sensor.remote_errors()
    worst = int(abs(remote).argmax())
    out += [("s2_dt_err_c", float(abs(remote[worst]))), ("s2_dt_err_at_c", float(t2[worst])),
            ("s2_dt_err_conv_c", float(t1[worst]))]
    out += [("noise_uv", sensor.noise_rms(0.0, 1e12) * 1e6),
            ("trim_err_c", float(max(abs(errors)))),
            ("trim_err_at_c", float(T_SPAN[abs(errors).argmax()])),
            ("resolution_c", sensor.resolution())]
    return "\n".join(f"{name} = {value:.6g}" for name, value in out)


if __name__ == "__main__":
    try:
        print(main())
    except (ModelError, OSError, ValueError) as err:
        print(f"model: FAIL: {err}", file=sys.stderr)
        sys.exit(1)
