import math
import os
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from model import schedule

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("ceres_control.sv", "ceres_decision.sv", "ceres_pick.sv", "ceres_clock_gate.sv")]
BENCH = ROOT / "benches" / "logic"
VREF1 = 1.2
LSB = VREF1 / 128
FIELDS = ("kind", "edge", "segment", "reset", "cmp", "vin")
OUTPUTS = tuple(schedule.WIDTHS)
TIES = 1e-6                  # LSB from a transition, where a level could decide either way


class TraceError(ValueError):
    pass


def ideal_code(vin):
    """Code of the ideal transfer function, where a level on a transition takes the upper code."""
    return min(127, max(0, math.floor((vin - VREF1 / 4) / LSB)))


# TRACE
def parse_line(text, number):
    words = text.split()
    if len(words) != len(FIELDS) + len(OUTPUTS):
        raise TraceError(f"line {number}: {len(words)} fields in {text!r}")
    kind, edge, segment, reset, cmp, vin = words[:len(FIELDS)]
    if kind not in ("e", "a") or reset not in ("0", "1", "p"):
        raise TraceError(f"line {number}: kind {kind!r} or reset {reset!r} unknown")
    try:
        edge = int(edge)
        cmp = None if cmp == "-" else int(cmp)
        vin = None if vin == "-" else float(vin)
    except ValueError as error:
        raise TraceError(f"line {number}: {error}") from None
    if cmp is not None and not 0 <= cmp < 8 or vin is not None and not math.isfinite(vin):
        raise TraceError(f"line {number}: cmp {cmp} or vin {vin} out of range")
    outputs = {}
    for name, word in zip(OUTPUTS, words[len(FIELDS):]):
        if len(word) != schedule.WIDTHS[name] or set(word) - set("01xzXZ"):
            raise TraceError(f"line {number}: {name} {word!r} is not {schedule.WIDTHS[name]} bits")
        outputs[name] = word.lower()
    return {"kind": kind, "edge": edge, "segment": segment, "reset": reset, "cmp": cmp, "vin": vin,
            "outputs": outputs}


def read_trace(path):
    """Edge lines in order, assertion lines, and the count the bench claims on its closing line."""
    edges, assertions, closing = [], [], None
    with open(path) as trace:
        for number, text in enumerate(trace, 1):
            if not text.strip():
                continue
            if closing is not None:
                raise TraceError(f"line {number}: text after the closing line")
            if text.startswith("end"):
                words = text.split()
                if len(words) != 2 or not words[1].isdigit():
                    raise TraceError(f"line {number}: closing line {text!r}")
                closing = int(words[1])
                continue
            line = parse_line(text, number)
            if line["kind"] == "a":
                assertions.append(line)
                continue
            if line["edge"] != len(edges) + 1 or line["cmp"] is None:
                raise TraceError(f"line {number}: edge {line['edge']} out of order or without cmp")
            edges.append(line)
    if closing is None:
        raise TraceError(f"{path}: no closing line, so the bench stopped early")
    if closing != len(edges) or not edges:
        raise TraceError(f"{path}: {len(edges)} edges against {closing} on the closing line")
    return edges, assertions


def unknown(word):
    return any(character in "xz" for character in word)


def segments(edges):
    """(start, release, end) index ranges: reset from start, RST_N first seen high at release, up to end.

    A pulse ('p') is a reset asserted and released inside one cycle, so its edge is the release."""
    found, start, release = [], None, None
    for index, line in enumerate(edges):
        if line["reset"] in "0p" and release is not None:
            found.append((start, release, index))
            start, release = None, None
        if line["reset"] in "0p" and start is None:
            start = index
        if line["reset"] == "p" or line["reset"] == "1" and start is not None and release is None:
            release = index
    if start is not None:
        found.append((start, len(edges) if release is None else release, len(edges)))
    return found


# CHECKS
def compare(edges):
    """Mismatches of every output at every edge against the schedule, and the samples whose code was checked."""
    mismatches, details, codes = 0, [], 0
    for start, release, end in segments(edges):
        span = edges[start:end]
        rows = schedule.expected(release - start, [line["cmp"] for line in span])
        for line, row in zip(span, rows):
            for name in OUTPUTS:
                want = format(row[name], f"0{schedule.WIDTHS[name]}b")
                if line["outputs"][name] != want:
                    mismatches += 1
                    if len(details) < 5:
                        details.append(f"edge {line['edge']} ({line['segment']}): {name} "
                                       f"{line['outputs'][name]}, expected {want}")

        # Codes of a level against the ideal transfer function
        sample = 0
        while True:
            taken = schedule.sampling_edge(release - start, sample)
            shown = taken + schedule.LATENCY
            if shown >= len(span):
                break
            vin = span[taken]["vin"]
            if vin is not None and abs((vin - VREF1 / 4) / LSB - round((vin - VREF1 / 4) / LSB)) > TIES:
                codes += 1
                if span[shown]["outputs"]["dout"] != format(ideal_code(vin), "07b"):
                    mismatches += 1
                    if len(details) < 5:
                        details.append(f"edge {span[shown]['edge']}: code {span[shown]['outputs']['dout']} "
                                       f"for {vin:.6f} V, ideal {ideal_code(vin)}")
            sample += 1
    return mismatches, codes, details


def reset_checks(edges, assertions):
    """Unknown outputs after the first assertion, outputs right after each assertion, and the first DVALID."""
    first = next((index for index, line in enumerate(edges) if line["reset"] != "1"), None)
    if first is None:
        raise TraceError("the trace never asserts RST_N")
    unknowns = sum(unknown(word) for line in edges[first:] for word in line["outputs"].values())
    unknowns += sum(unknown(word) for line in assertions for word in line["outputs"].values())

    failures, details = 0, []
    reset = {name: format(value, f"0{schedule.WIDTHS[name]}b") for name, value in schedule.RESET.items()}
    for line in assertions:
        wrong = [name for name in OUTPUTS if line["outputs"][name] != reset[name]]
        failures += bool(wrong)
        if wrong:
            details.append(f"after the assertion following edge {line['edge']}: {' '.join(wrong)} not reset")

    # First sample on the sixth edge after RST_N rises, after channel 0's track cycle, its code on the fifteenth
    releases = 0
    for start, release, end in segments(edges):
        valid = [index for index in range(release, end) if edges[index]["outputs"]["dvalid"] == "1"]
        if end - release < 15:
            failures += bool(valid)
            continue
        releases += 1
        sampled = edges[release + 5]["outputs"]["trk"][-1] == "0" and edges[release + 4]["outputs"]["trk"][-1] == "1"
        if not valid or valid[0] != release + 14 or not sampled:
            failures += 1
            details.append(f"release at edge {edges[release]['edge']}: first DVALID at edge "
                           f"{edges[valid[0]]['edge'] if valid else None}, first sample taken {sampled}")
    return unknowns, failures, releases, details


# TOOLS
def require(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise RuntimeError(f"missing tool: {' '.join(missing)}")


def run(command, folder, log):
    with open(folder / log, "w") as output:
        result = subprocess.run([str(word) for word in command], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (folder / log).read_text().splitlines()[-20:]
        raise RuntimeError(f"{command[0]} exited with {result.returncode}:\n" + "\n".join(tail))


def verilator_trace(folder):
    require("verilator", "make")
    build = folder / "verilator"
    shutil.rmtree(build, ignore_errors=True)
    run(["verilator", "--cc", "--exe", "--build", "-j", "2", "-Wall", "--top-module", "ceres_control",
         *RTL, BENCH / "control_bench.cpp", "--Mdir", build, "-o", "control_bench"], folder, "verilator_build.log")
    run([build / "control_bench", folder / "verilator_trace.txt"], folder, "verilator_run.log")
    return folder / "verilator_trace.txt"


def icarus_trace(folder):
    require("iverilog", "vvp")
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "reset_test", "-o", folder / "reset_test.vvp",
         *RTL, BENCH / "reset_test.sv"], folder, "icarus_build.log")
    run(["vvp", "-n", folder / "reset_test.vvp", f"+trace={folder / 'icarus_trace.txt'}"], folder, "icarus_run.log")
    return folder / "icarus_trace.txt"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_bench_")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # SELF-CHECKING BENCH IN VERILATOR
    edges, assertions = read_trace(verilator_trace(folder))
    mismatches, codes, details = compare(edges)
    print(f"verilator: {len(edges)} edges, {len(segments(edges))} resets, {codes} codes against the ideal "
          f"transfer function, {mismatches} mismatches")
    for text in details:
        print(f"  {text}")

    # RESET TEST IN ICARUS
    reset_edges, reset_assertions = read_trace(icarus_trace(folder))
    reset_mismatches, _, reset_details = compare(reset_edges)
    reset_unknowns, reset_failures, releases, checks = reset_checks(reset_edges, reset_assertions)
    print(f"icarus: {len(reset_edges)} edges, {len(reset_assertions)} assertions, {releases} releases followed "
          f"to their first code, {reset_mismatches} mismatches, {reset_failures} reset faults")
    for text in reset_details + checks:
        print(f"  {text}")

    if codes == 0 or releases == 0 or not reset_assertions:
        raise RuntimeError("a trace held no code, release or assertion to check")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu: {usage.ru_utime + usage.ru_stime:.1f} s in the tools")
    print(f"failures = {mismatches + reset_mismatches + reset_failures}")
    print(f"unknown_outputs = {reset_unknowns}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, TraceError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
