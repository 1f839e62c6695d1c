import os
import sys
from pathlib import Path

# signoff starts bench scripts by path, so the repository root is put on the import path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from titra import InputError, bench, loop

SCRIPT = "benches/loop.py"
# the reference amplifier's sense gate, where the loop is broken
CELL, DEVICE, NET = "titra_bias", "xmsense", "iref"
# every supply that a start-up ramps from zero, the sink's feed and pa_en among them, because an
# ideal feed would otherwise deliver its current with its own supply at zero, and pa_en would
# stand above a vdd that has not risen yet
RAMPED = ("vvdd", "vpabias", "vpa", "v.xsink.vsupply", "i.xsink.ifeed", "vpa_en")
# ramp, record length and longest step of each start-up, in seconds
STARTS = {
    "fast": (100e-9, 30e-6, 20e-9),
    "slow": (1e-3, 1.05e-3, 1e-6),
}
HOLD_US = 10
SAVED = "i(v.xsink.vmeter) @m.xdut.xoutput.xmmp.msky130_fd_pr__nfet_01v8[id]"

environment = bench.reader(SCRIPT)


def opening(title, netlist):
    return [
        title,
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {netlist}",
        f".include {os.path.join(os.getcwd(), 'benches', 'amplifier.inc')}",
        "* board and pad on the iref pin, the load that the loop's rows name",
        "cpin iref 0 10p",
        "vsource s0 0 0",
        "rsource s0 src 50",
        "rload load 0 50",
        "vsel0 sel0_drive 0 0",
        "vsel1 sel1_drive 0 0",
        "vsel2 sel2_drive 0 0",
        "vpa_en pa_en_drive 0 {vdd}",
    ]


def ac_deck(netlist):
    return [
        *opening("TITRA reference loop broken at the sense gate", netlist),
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "ac dec 20 1 1g",
        f"write loop.raw v({NET}) v(xdut.xbias.{loop.SENSE_NODE})",
        ".endc",
        ".end",
    ]


def ramp_lines(name, ramp, stop, step):
    lines = [f"alter @{source}[pwl] = [ 0 0 {ramp:g} $final{index} ]" for index, source in enumerate(RAMPED)]
    return lines + [
        f"tran {step / 10:g} {stop:g} 0 {step:g} uic",
        f"write start_{name}.raw {SAVED}",
    ]


def start_deck(netlist):
    # Each final value is kept as a string variable, because a vector made by let belongs to
    # the operating point's plot and is gone once the first transient has made its own.
    finals = []
    for index, source in enumerate(RAMPED):
        finals += [f"let final{index} = @{source}[dc]", f'set final{index} = "$&final{index}"']
    starts = [line for name, plan in STARTS.items() for line in ramp_lines(name, *plan)]
    return [
        *opening("TITRA reference start-up from zero supplies", netlist),
        f".save {SAVED}",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "op",
        f"write operating_point.raw {SAVED}",
        *finals,
        *starts,
        ".endc",
        ".end",
    ]


def write(folder, name, lines):
    path = os.path.join(folder, name)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def main():
    folder = environment("SIGNOFF_DIR")
    netlist = environment("SIGNOFF_NETLIST")
    try:
        with open(netlist, encoding="utf-8") as handle:
            broken = loop.break_loop(handle.read(), CELL, DEVICE, NET)
    except (OSError, InputError) as error:
        sys.exit(f"{SCRIPT}: {error}")
    broken_netlist = write(folder, "loop_break.spice", broken.splitlines())
    bench.run_ngspice(folder, write(folder, "loop_ac.sp", ac_deck(broken_netlist)), SCRIPT)
    bench.run_ngspice(folder, write(folder, "loop_start.sp", start_deck(netlist)), SCRIPT)
    arguments = ["--ac", os.path.join(folder, "loop.raw"),
                 "--operating-point", os.path.join(folder, "operating_point.raw"),
                 "--hold-us", str(HOLD_US)]
    for name in STARTS:
        arguments += ["--start", name, os.path.join(folder, f"start_{name}.raw")]
    return loop.main(arguments)


if __name__ == "__main__":
    sys.exit(main())
