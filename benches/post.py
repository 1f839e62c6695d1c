import os
import sys
from pathlib import Path

# signoff starts bench scripts by path, so the repository root is put on the import path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from titra import bench, driver, enable, kick, pushing, readout, sparam, stress, sweep


environment = bench.reader("benches/post.py", "this script runs after a signoff bench")


def stress_cells():
    cells = sorted(os.path.join("cells", name) for name in os.listdir("cells")
                   if name.startswith("titra_") and name.endswith(".spice"))
    kit_cells = os.path.join(environment("PDK_ROOT"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    return cells + [kit_cells]


def main(bench):
    folder = environment("SIGNOFF_DIR")
    raw = os.path.join(folder, f"{bench}.raw")
    if bench == "sweep":
        return sweep.main([raw, "--steps", "16", "--step-ns", "50", "--window-ns", "20",
                           "--vpa", environment("SIGNOFF_VDD_PA"), "--source", "v(s0)",
                           "--split", "v(drvp)-v(drvn)",
                           "--min", "cs_min_v=v(xdut.xoutput.cs_p)",
                           "--min", "drv_trough_v=v(drvp)"])
    if bench == "stage":
        return sweep.main([raw, "--steps", "16", "--step-ns", "50", "--window-ns", "20",
                           "--vpa", environment("SIGNOFF_VDD_PA"), "--source", "v(s0)"])
    if bench == "sparam":
        return sparam.main(["--two-port", raw, "--four-port", raw, "--ports", "3,4,5,6",
                            "--band", os.path.join(folder, "band.raw")])
    if bench == "driver":
        return driver.main([raw])
    if bench == "kick":
        return kick.main([raw, "differential=v(outp)-v(outn)@20", "common=v(outp)+v(outn)@150"])
    if bench == "stress":
        return stress.main(["benches/amplifier.inc", "--cells", *stress_cells(), "--raw", raw])
    # drive 0 raises pa_en at 300 ns and ends at 1300 ns, drive 1 drops it at 100 ns and raises it
    # at 600 ns, and the settled and power-down windows end at the edges or the record's end
    if bench == "enable":
        if float(environment("SIGNOFF_DRIVE")) < 0.5:
            return enable.main(["rising", raw, "--power-down-ns", "200", "300", "--settled-ns", "1100", "1300",
                                "--reference", "i(v.xsink.vmeter)"])
        return enable.main(["falling", raw, "--on-ns", "60", "100", "--power-down-ns", "500", "600",
                            "--stress", "benches/amplifier.inc", "--cells", *stress_cells()])
    if bench == "readout":
        return readout.main([raw, "benches/readout.json"])
    if bench == "readout_dc":
        return readout.main([raw, "benches/readout_dc.json"])
    # the tone rides on vdd from 100 ns, and its first period is left out as the onset
    if bench == "pushing":
        return pushing.main([raw, "--tone-mhz", "11", "20", "42.5", "--recorded-mhz", "82",
                             "--window-ns", "200", "400", "--carrier-ghz", "2.45"])
    sys.exit(f"benches/post.py: no measurement for bench '{bench}'")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 benches/post.py BENCH")
    sys.exit(main(sys.argv[1]))
