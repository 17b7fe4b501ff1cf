import random

import pytest

from measure import logic_bench
from model import schedule

LSB = 1.2 / 128


def line(edge, reset, cmp, row, segment="random", vin=None, kind="e"):
    outputs = " ".join(format(row[name], f"0{schedule.WIDTHS[name]}b") for name in logic_bench.OUTPUTS)
    return f"{kind} {edge} {segment} {reset} {cmp} {'-' if vin is None else f'{vin:.9f}'} {outputs}"


def good_trace(resets, seed=3, level=None):
    """A trace that matches the schedule, with one reset field per edge."""
    generator = random.Random(seed)
    decisions = [generator.randrange(8) for _ in resets]
    lines = [line(index + 1, reset, decision, schedule.RESET)
             for index, (reset, decision) in enumerate(zip(resets, decisions))]
    edges = [{"reset": reset} for reset in resets]
    for start, release, end in logic_bench.segments(edges):
        rows = schedule.expected(release - start, decisions[start:end])
        for index, row in zip(range(start, end), rows):
            lines[index] = line(index + 1, resets[index], decisions[index], row, vin=level)
    return lines


def write(tmp_path, lines, closing=True):
    path = tmp_path / "trace.txt"
    text = "\n".join(lines) + "\n"
    if closing:
        text += f"end {sum(1 for text in lines if text.startswith('e '))}\n"
    path.write_text(text)
    return path


def flip(text, field, position=-1):
    words = text.split()
    index = len(logic_bench.FIELDS) + logic_bench.OUTPUTS.index(field)
    bits = list(words[index])
    bits[position] = "1" if bits[position] == "0" else "0"
    words[index] = "".join(bits)
    return " ".join(words)


def test_ideal_code():
    assert logic_bench.ideal_code(0.3) == 0
    assert logic_bench.ideal_code(0.3 - 0.5 * LSB) == 0
    assert logic_bench.ideal_code(0.3 + 64.5 * LSB) == 64
    assert logic_bench.ideal_code(0.3 + 63.9 * LSB) == 63
    assert logic_bench.ideal_code(0.3 + 127.5 * LSB) == 127
    assert logic_bench.ideal_code(1.6) == 127


def test_segments_of_a_reset_pattern():
    resets = list("11000" "11111" "p111" "0" "1111" "00")
    found = logic_bench.segments([{"reset": reset} for reset in resets])
    assert found == [(2, 5, 10), (10, 10, 14), (14, 15, 19), (19, 21, 21)]


def test_a_good_trace_has_no_mismatch(tmp_path):
    resets = list("11" "000") + ["1"] * 60 + ["p"] + ["1"] * 30
    edges, assertions = logic_bench.read_trace(write(tmp_path, good_trace(resets)))
    assert len(edges) == len(resets) and assertions == []
    assert logic_bench.compare(edges)[0] == 0


@pytest.mark.parametrize("field", ["trk", "sel", "d2d", "cen", "dout", "dvalid"])
def test_one_wrong_bit_is_one_mismatch(tmp_path, field):
    lines = good_trace(list("000") + ["1"] * 40)
    lines[30] = flip(lines[30], field)
    mismatches, _, details = logic_bench.compare(logic_bench.read_trace(write(tmp_path, lines))[0])
    assert mismatches == 1 and field in details[0]


def test_codes_against_the_ideal_transfer_function(tmp_path):
    level = 0.3 + 64.5 * LSB
    resets = list("000") + ["1"] * 40
    decisions = [0] * len(resets)
    lines = []
    rows = schedule.expected(3, decisions)
    for index, row in enumerate(rows):
        lines.append(line(index + 1, resets[index], decisions[index], row, segment="dc", vin=level))
    mismatches, codes, _ = logic_bench.compare(logic_bench.read_trace(write(tmp_path, lines))[0])
    # Every decision 0 makes every code 127, so each of the samples shown is one mismatch against code 64.
    shown = len(range(3 + 5 + 9, len(resets), 3))
    assert codes == shown and mismatches == shown


def test_unknowns_count_after_the_first_assertion_only(tmp_path):
    lines = good_trace(list("11000") + ["1"] * 20)
    lines[0] = lines[0].replace(" 0000000 ", " xxxxxxx ")
    lines[1] = lines[1][:-1] + "x"
    lines[10] = lines[10][:-1] + "z"
    lines.append("a 11 random 0 - - 111 000 000 111 00 00000 00000 001001001 000 00000x0 0")
    edges, assertions = logic_bench.read_trace(write(tmp_path, lines))
    unknowns, failures, _, _ = logic_bench.reset_checks(edges, assertions)
    assert unknowns == 2
    assert failures == 1                                       # the assertion line is not at reset values


def test_first_dvalid_on_the_fifteenth_edge(tmp_path):
    lines = good_trace(list("000") + ["1"] * 20)
    edges, assertions = logic_bench.read_trace(write(tmp_path, lines))
    assert logic_bench.reset_checks(edges, assertions)[1:3] == (0, 1)

    # One edge late
    lines[3 + 14] = flip(lines[3 + 14], "dvalid")
    lines[3 + 15] = flip(lines[3 + 15], "dvalid")
    edges, assertions = logic_bench.read_trace(write(tmp_path, lines))
    assert logic_bench.reset_checks(edges, assertions)[1] == 1


def test_a_code_before_an_early_reset_fails(tmp_path):
    lines = good_trace(list("000") + ["1"] * 8 + list("00") + ["1"] * 14)
    lines[5] = flip(lines[5], "dvalid")
    edges, assertions = logic_bench.read_trace(write(tmp_path, lines))
    assert logic_bench.reset_checks(edges, assertions)[1] == 1


@pytest.mark.parametrize("damage", [
    lambda text: text.rsplit(" ", 1)[0],                       # a field missing
    lambda text: text.replace(" 001001001 ", " 00100100 "),    # a short vector
    lambda text: text.replace(" 001001001 ", " 0010010q1 "),
    lambda text: "q" + text[1:],
    lambda text: text.replace(" random 0 ", " random 2 "),
])
def test_garbled_lines_fail(tmp_path, damage):
    lines = good_trace(list("000") + ["1"] * 5)
    lines[1] = damage(lines[1])
    with pytest.raises(logic_bench.TraceError):
        logic_bench.read_trace(write(tmp_path, lines))


def test_a_trace_cut_short_or_out_of_order_fails(tmp_path):
    lines = good_trace(list("000") + ["1"] * 5)
    with pytest.raises(logic_bench.TraceError):
        logic_bench.read_trace(write(tmp_path, lines, closing=False))
    with pytest.raises(logic_bench.TraceError):
        logic_bench.read_trace(write(tmp_path, lines[:-1] + ["end 8"], closing=False))
    with pytest.raises(logic_bench.TraceError):
        logic_bench.read_trace(write(tmp_path, [lines[1], lines[0]] + lines[2:]))
    with pytest.raises(logic_bench.TraceError):
        logic_bench.read_trace(write(tmp_path, [], closing=True))


def test_a_trace_without_reset_fails(tmp_path):
    edges, assertions = logic_bench.read_trace(write(tmp_path, good_trace(["1"] * 5)))
    with pytest.raises(logic_bench.TraceError):
        logic_bench.reset_checks(edges, assertions)


def test_a_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(RuntimeError, match="missing tool"):
        logic_bench.main()
