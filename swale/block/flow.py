"""OpenROAD-flow-scripts on the project's platform, stage by stage, with the steps that need a
buffer or a tie cell left out (flow/README.md)."""

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PLATFORM_DIR = ROOT / "flow" / "platform"
CELLS = ("hvinv_x1", "hvaoi21_x1", "hvdptpl_x1", "hvtap", "hvfill")
STEP_TIMEOUT_S = 1800
FINAL = ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef")

# ORFS steps in order; None marks a step left out, whose result is the one before it
STEPS = [
    ("synth", ["synth"]),
    ("floorplan", ["do-2_1_floorplan", "do-2_2_floorplan_macro", "do-2_3_floorplan_tapcell",
                   "do-2_4_floorplan_pdn", "do-2_floorplan", "do-2_floorplan.sdc"]),
    ("place", ["do-3_1_place_gp_skip_io", "do-3_2_place_iop", "do-3_3_place_gp"]),
    ("resize", None),
    ("detail_place", ["do-3_5_place_dp", "do-3_place", "do-3_place.sdc"]),
    ("cts", None),
    ("route", ["do-5_1_grt", "do-5_2_route", "do-5_3_fillcell", "do-5_route", "do-5_route.sdc"]),
    ("finish", ["do-finish", "do-gds"]),
]

# results of the left-out steps: (copy from, copy to)
SKIPPED = {
    "resize": [("3_3_place_gp.odb", "3_4_place_resized.odb")],
    "cts": [("3_place.odb", "4_1_cts.odb"), ("3_place.odb", "4_cts.odb"),
            ("3_place.sdc", "4_cts.sdc")],
}


class FlowError(RuntimeError):
    pass


def _gds_header(data):
    # HEADER record (length 6, type 0x00, data type 0x02) first and ENDLIB (length 4, 0x04 0x00)
    # last, so that a file cut short is refused too
    end = data.rfind(b"\x00\x04\x04\x00")
    return data[:4] == b"\x00\x06\x00\x02" and end > 0 and not data[end + 4:].strip(b"\x00")


def check_file(path, kind):
    """Stop on a file of the platform that is missing, unreadable or not of its kind."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise FlowError(f"missing {kind} {path}") from None
    except OSError as err:
        raise FlowError(f"unreadable {kind} {path}: {err.strerror}") from None
    if kind == "GDS":
        good = _gds_header(data)
    else:
        try:
            text = data.decode("ascii")
        except UnicodeDecodeError:
            raise FlowError(f"unreadable {kind} {path}: not text") from None
        if kind == "LEF":
            good = re.search(r"^\s*END\s+LIBRARY\b", text, re.M) is not None
        else:
            good = re.search(r"^\s*library\s*\(\s*\w+\s*\)\s*\{", text, re.M) is not None
            good = good and text.count("{") == text.count("}")
    if not good:
        raise FlowError(f"unreadable {kind} {path}: not a {kind} file")


def platform_files(lef_dir, lib_dir, gds_dir, corner):
    files = [(Path(lef_dir) / "swale_sites.lef", "LEF")]
    files += [(Path(lef_dir) / f"{c}.lef", "LEF") for c in CELLS]
    files.append((Path(lib_dir) / f"swale_hv_{corner}.lib", "Liberty"))
    files += [(Path(gds_dir) / f"{c}.gds", "GDS") for c in CELLS]
    return files


class Flow:
    def __init__(self, design_config, work, netlist, cores, lef_dir=None, lib_dir=None,
                 gds_dir=None, corner="typ_3p30V_25C"):
        self.design_config = Path(design_config).resolve()
        self.work = Path(work).resolve()
        self.netlist = Path(netlist).resolve()
        self.cores = cores
        self.lef_dir = Path(lef_dir or ROOT / "lef").resolve()
        self.lib_dir = Path(lib_dir or ROOT / "lib").resolve()
        self.gds_dir = Path(gds_dir or ROOT / "build" / "gds").resolve()
        self.corner = corner
        self.times = []

    def environment(self):
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not Path(flow_home, "Makefile").is_file():
            raise FlowError("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
        return dict(os.environ, FLOW_HOME=flow_home, WORK_HOME=str(self.work),
                    DESIGN_CONFIG=str(self.design_config), PLATFORM_DIR=str(PLATFORM_DIR),
                    SWALE_ROOT=str(ROOT), SWALE_LEF_DIR=str(self.lef_dir),
                    SWALE_LIB_DIR=str(self.lib_dir), SWALE_GDS_DIR=str(self.gds_dir),
                    SWALE_CORNER=self.corner, SYNTH_NETLIST_FILES=str(self.netlist),
                    NUM_CORES=str(self.cores), OR_SEED="7")

    def results(self):
        return self.work / "results" / "ihp-sg13g2" / self.design_name() / "base"

    def design_name(self):
        for line in self.design_config.read_text().splitlines():
            found = re.match(r"\s*export\s+DESIGN_NAME\s*\??=\s*(\S+)", line)
            if found:
                return found.group(1)
        raise FlowError(f"{self.design_config} sets no DESIGN_NAME")

    def make(self, env, targets, log):
        command = ["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"), "--no-print-directory"]
        with open(log, "a") as out:
            try:
                result = subprocess.run(command + targets, env=env, cwd=env["FLOW_HOME"],
                                        stdout=out, stderr=subprocess.STDOUT,
                                        timeout=STEP_TIMEOUT_S)
            except subprocess.TimeoutExpired:
                raise FlowError(f"{' '.join(targets)} ran past {STEP_TIMEOUT_S} s; see {log}")
        if result.returncode != 0:
            raise FlowError(f"{' '.join(targets)} failed (exit {result.returncode}); see {log}")

    def run(self):
        for path, kind in platform_files(self.lef_dir, self.lib_dir, self.gds_dir, self.corner):
            check_file(path, kind)
        if not self.netlist.is_file():
            raise FlowError(f"missing netlist {self.netlist}")
        env = self.environment()
        if self.work.exists():
            shutil.rmtree(self.work)
        self.work.mkdir(parents=True)
        results = self.results()
        log = self.work / "flow.log"
        for stage, targets in STEPS:
            start = time.monotonic()
            if targets is None:
                results.mkdir(parents=True, exist_ok=True)
                for source, target in SKIPPED[stage]:
                    if not (results / source).is_file():
                        raise FlowError(f"{stage} left out, but {results / source} is missing")
                    shutil.copy2(results / source, results / target)
            else:
                self.make(env, targets, log)
            self.times.append((stage, time.monotonic() - start))
        return results


def check_logs(work, results):
    """What the flow's own logs must show: no step that wanted a buffer, a clean detailed
    route and no antenna violation."""
    problems = []
    logs = sorted(Path(work, "logs").rglob("*.log"))
    if not logs:
        return [f"no flow log under {work}"], None, []
    route = None
    antennas = []
    for log in logs:
        text = log.read_text(errors="replace")
        if "RSZ-0022" in text:
            problems.append(f"{log.name}: RSZ-0022, a step looked for a buffer")
        for line in text.splitlines():
            if "[ERROR" in line:
                problems.append(f"{log.name}: {line.strip()}")
        if log.name.startswith("5_2_route"):
            counts = re.findall(r"Number of violations = (\d+)", text)
            route = int(counts[-1]) if counts else None
        if log.name.startswith("5_2_route"):
            found = re.findall(r"ANT-000[12]\] Found (\d+) (pin|net) violations", text)
            kinds = sorted(kind for _, kind in found)
            antennas = [int(n) for n, _ in found] if kinds == ["net", "pin"] else []
    if route is None:
        problems.append("the detailed route log gives no violation count")
    elif route:
        problems.append(f"detailed routing ended with {route} violations")
    if len(antennas) < 2:
        problems.append("check_antennas reported no pin and net counts")
    elif any(antennas):
        problems.append(f"check_antennas found violations: {antennas}")
    for name in FINAL:
        if not (Path(results) / name).is_file():
            problems.append(f"the flow wrote no {name}")
    return problems, route, antennas
