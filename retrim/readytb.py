"""The ready logic's self-checking bench in Icarus, on the RTL and on the flow's gate netlist with the kit's cell models.

    python3 -m retrim.readytb [GATE_NETLIST.v]

Each case is a fresh simulation (the flops start unknown): three corners' clock profiles, rst_n released early and
late, with and without a runt first edge. Prints each case, then `failures = N`; exits non-zero when a simulation
fails to compile or run, or a case prints no result.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ready_tb.sv"
RTL = ROOT / "rtl" / "ready.sv"
GATES = ROOT / "build" / "flow" / "results" / "sky130hd" / "ready_logic" / "base" / "6_final.v"
CORNERS = ("typical", "slow", "fast")
RELEASES = ("early", "late")
RESULT = re.compile(r"^case (\w+) (\w+)( runt)?: checks = (\d+) failures = (\d+)\s*$", re.M)


class BenchError(RuntimeError):
    pass


def cell_models():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]


def compile_bench(name, sources, folder, defines=()):
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{name}: no file {source}")
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", *[f"-D{define}" for define in defines], "-o", str(image), *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"{name}: iverilog failed (see {name}.compile.log)")
    return image


def parse_case(text, corner, release, runt):
    """(checks, failures) from the line that a case prints; a missing or foreign line is an error."""
    found = [match for match in RESULT.finditer(text)]
    if len(found) != 1:
        raise BenchError(f"{corner} {release}{' runt' if runt else ''}: {len(found)} result lines, expected one")
    match = found[0]
    if (match.group(1), match.group(2), bool(match.group(3))) != (corner, release, runt):
        raise BenchError(f"result line for another case: {match.group(0)!r}")
    return int(match.group(4)), int(match.group(5))


def run_cases(name, image, folder):
    total_checks, total_failures = 0, 0
    for corner in CORNERS:
        for release in RELEASES:
            for runt in (False, True):
                arguments = [f"+corner={corner}", f"+release={release}"] + (["+runt"] if runt else [])
                done = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True,
                                      timeout=300)
                label = f"{name}_{corner}_{release}{'_runt' if runt else ''}"
                (folder / f"{label}.log").write_text(done.stdout + done.stderr)
                if done.returncode != 0:
                    raise BenchError(f"{label}: vvp exited with {done.returncode}")
                checks, failures = parse_case(done.stdout, corner, release, runt)
                if checks == 0:
                    raise BenchError(f"{label}: no check ran")
                for line in done.stdout.splitlines():
                    if line.startswith("FAIL"):
                        print(f"{name}: {line}")
                print(f"{name} {corner} {release}{' runt' if runt else ''}: {checks} checks, {failures} failed")
                total_checks += checks
                total_failures += failures
    return total_checks, total_failures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    gates = Path(argv[0]) if argv else GATES
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ready_tb"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        rtl = compile_bench("rtl", [BENCH, RTL], folder)
        gate = compile_bench("gates", [BENCH, *cell_models(), gates], folder, defines=("FUNCTIONAL", "UNIT_DELAY=#1"))
        failures = 0
        for name, image in (("rtl", rtl), ("gates", gate)):
            checks, failed = run_cases(name, image, folder)
            print(f"checks_{name} = {checks}")
            failures += failed
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"ready_tb: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
