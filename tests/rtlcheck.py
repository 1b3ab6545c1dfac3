"""Icarus and Yosys runs shared by the RTL tests of the block designs."""

import json
import shutil
import subprocess
from pathlib import Path

# plain positive-edge flops only, since the library's latch has no set, reset or enable
FLOP = "$_DFF_P_"
STATE = ("DFF", "DLATCH", "$_SR_")


class RtlCheckError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise RtlCheckError(f"{name} is not on PATH")
    return path


def present(sources):
    for source in sources:
        if not Path(source).is_file():
            raise RtlCheckError(f"missing source {source}")


def simulate(folder, rtl, bench, bench_top, parameters=(), compiler="iverilog", runner="vvp"):
    present((bench, *rtl))
    program = Path(folder) / "bench.vvp"
    overrides = [f"-P{bench_top}.{name}={value}" for name, value in parameters]

    # the bench goes first so that the design inherits its timescale
    built = subprocess.run([tool(compiler), "-g2005", "-Wall", "-Wno-timescale", *overrides,
                            "-o", str(program), str(bench), *map(str, rtl)],
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if built.returncode != 0 or "warning" in (built.stdout + built.stderr).lower():
        raise RtlCheckError(f"{compiler} failed:\n{built.stdout}{built.stderr}")

    ran = subprocess.run([tool(runner), "-n", str(program)], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, cwd=folder)
    if ran.returncode != 0:
        raise RtlCheckError(f"{runner} ended with {ran.returncode}:\n{ran.stdout}{ran.stderr}")
    return ran.stdout


def verdict(output):
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    if not lines:
        raise RtlCheckError("the bench printed nothing")
    last = lines[-1]
    if last == "PASS":
        if any(line.startswith(("mismatch", "FAIL")) for line in lines[:-1]):
            raise RtlCheckError("PASS printed after a mismatch")
        return last
    if last.startswith("FAIL: "):
        return last
    raise RtlCheckError(f"the bench ended without PASS or FAIL: {last!r}")


def synthesise(folder, rtl, top):
    present(rtl)
    sources = " ".join(str(path) for path in rtl)
    written = Path(folder) / f"{top}_rtl.json"
    mapped = Path(folder) / f"{top}.json"

    # the first netlist keeps every flop the RTL describes, for the count after synthesis
    script = (f"read_verilog {sources}; hierarchy -top {top}; proc; flatten; techmap; "
              f"write_json {written}; design -reset; "
              f"read_verilog {sources}; synth -top {top} -flatten; dfflegalize -cell {FLOP} 01; "
              f"abc; opt_clean -purge; write_json {mapped}")
    done = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise RtlCheckError(f"yosys failed:\n{done.stdout}{done.stderr}")
    return written.read_text(), mapped.read_text()


def module_of(text, top):
    try:
        module = json.loads(text)["modules"][top]
        return module["ports"], module["cells"]
    except (ValueError, KeyError, TypeError) as error:
        raise RtlCheckError(f"no module {top} in the netlist: {error!r}") from None


def is_state(kind):
    return any(part in kind for part in STATE)


def netlist_faults(text, top):
    ports, cells = module_of(text, top)
    faults = []
    used = set()
    for name, cell in cells.items():
        if is_state(cell["type"]) and cell["type"] != FLOP:
            faults.append(f"{name}: flop type {cell['type']}")
        for pin, bits in cell["connections"].items():
            for bit in bits:
                if isinstance(bit, str):
                    faults.append(f"{name}.{pin} tied to {bit}")
                else:
                    used.add(bit)
    for port in ports.values():
        if port["direction"] == "output":
            used.update(bit for bit in port["bits"] if not isinstance(bit, str))
    for name, port in ports.items():
        for index, bit in enumerate(port["bits"]):
            if isinstance(bit, str):
                faults.append(f"{name}[{index}] tied to {bit}")
            elif port["direction"] == "input" and bit not in used:
                faults.append(f"input {name}[{index}] drives nothing")
    return faults


def flop_count(text, top):
    _, cells = module_of(text, top)
    return sum(1 for cell in cells.values() if is_state(cell["type"]))


def lost_flops(written, mapped, top):
    before, after = flop_count(written, top), flop_count(mapped, top)
    if before != after:
        return [f"flops: {before} in the RTL, {after} after synthesis"]
    return []
