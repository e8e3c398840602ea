#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_path.py    wordline-to-SAE window of the model
# ----------------------------------------------------------------------------
"""Short model bench of figmar, run by signoff as a command bench."""

import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# As in model.py, this folder leaves the path so that model is the package.
sys.path[:] = [str(ROOT)] + [entry for entry in sys.path if Path(entry or ".").resolve() != BENCHES]
loader = importlib.util.spec_from_file_location("split", BENCHES / "split.py")
split = importlib.util.module_from_spec(loader)
loader.loader.exec_module(split)

from model.parameters import ModelError, figure  # noqa: E402


def read(folder, fields, header, vdd):
    """CLK to WL, CLK to SAE and the split at the sense inputs of one nominal read."""
    (folder / "read.h.spice").write_text(header)
    waves_path = folder / "read.waves"
    waves_path.unlink(missing_ok=True)
    split.simulate(folder, "read", split.fill("split_read.sp", fields | {
        "HEADER": "read.h.spice", "SCREEN": 0, "WAVES": waves_path.name, "STOP": f"{split.READ_STOP_NS}n"}))
    waves = split.read_waves(waves_path)
    times = waves["time"]
    clock = split.crossing(times, waves["v(xrp.clk)"], vdd / 2)
    wordline = split.crossing(times, waves["v(wl0)"], vdd / 2, after=clock)
    strobe = split.crossing(times, waves["v(sae)"], vdd / 2, after=clock)
    sense_split = split.split_at_crossing(times, waves["v(sae)"], waves["v(sblb)"], waves["v(sbl)"], vdd / 2)
    return wordline - clock, strobe - clock, sense_split


def bitline(folder, fields, header):
    """Bitline capacitance and mux time constant from the model's AC deck."""
    (folder / "bitline.h.spice").write_text(header)
    log = split.simulate(folder, "bitline", split.fill("model_bitline.sp", fields | {"HEADER": "bitline.h.spice"}))
    return figure(log, "cbl"), figure(log, "taumux")


def main():
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    vdd = float(environment["SIGNOFF_VDD"])
    header = Path(environment["SIGNOFF_HEADER"]).read_text()
    fields = {"NETLIST": environment["SIGNOFF_NETLIST"], "ROOT": ROOT,
              "STDCELL": Path(environment["PDK_ROOT"], split.STDCELL)}

    wordline, strobe, sense_split = read(folder, fields, header, vdd)
    capacitance, lag = bitline(folder, fields, header)

    # the time that bitline_split in model/access.py multiplies by I_read / C_BL
    window = strobe - wordline - lag

    print(f"wl_sae_window_ps = {window * 1e12:.2f}")
    print(f"t_clk_wl_ns = {wordline * 1e9:.4f}")
    print(f"t_clk_sae_ns = {strobe * 1e9:.4f}")
    print(f"t_mux_ps = {lag * 1e12:.2f}")
    print(f"c_bitline_ff = {capacitance * 1e15:.3f}")
    print(f"split_read_mv = {sense_split * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (split.BenchError, ModelError, KeyError, OSError) as error:
        print(f"model_path: {error}", file=sys.stderr)
        sys.exit(1)
