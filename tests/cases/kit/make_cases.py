"""Writes the kit-copy cases of tests/test_kit_cases.py from the kit Liberty (sky130A, sky130_fd_sc_hd,
tt_025C_1v80; PDK_ROOT as overtime.kit reads it). Run from anywhere: python tests/cases/kit/make_cases.py

Each case is the library header and the one cell sky130_fd_sc_hd__inv_1, cut from the kit Liberty, with every
table's values set to 0 (the reader reads only axes, so no kit timing or power number is committed), and with the
groups and attributes the reader does not read dropped (wire loads, power templates, the driver waveform table,
leakage and internal power, pin capacitances). Then:

  inv_1_axes_differ.lib           cell_fall and fall_transition get their own index_1 and index_2 (6 loads
                                  against the 7 of cell_rise and rise_transition), under a 7x6 template
  no_default_max_transition.lib   the header's default_max_transition line removed
  no_max_capacitance.lib          the max_capacitance line of output pin Y removed
  no_max_transition.lib           the max_transition line of output pin Y removed (input pin A keeps its own)
  inv_1_thresholds_differ.lib     slew_derate_from_library 0.5 and delay and slew thresholds that differ by edge
                                  and between input and output (THRESHOLDS below)

The cases are committed; the tests read them, never this script.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from overtime import kit  # noqa: E402

CELL = "sky130_fd_sc_hd__inv_1"
COMMAND = "python tests/cases/kit/make_cases.py"

# Fall axes of inv_1_axes_differ.lib: every value differs from the kit's rise axes but those of the pin-capacitance
# point (0.122474 ns, 0.0005 pF; params/characterise.toml [capacitance]), which every grid must hold, and index_2
# has 6 points.
FALL_INDEX_1 = [0.015, 0.035, 0.08, 0.122474, 0.4, 0.9, 1.4]
FALL_INDEX_2 = [0.0005, 0.002, 0.006, 0.018, 0.05, 0.15]
FALL_TEMPLATE = "del_1_7_6"

# Header values of inv_1_thresholds_differ.lib. No two input, output and slew levels of an edge coincide, the rise
# and fall slew spans differ (0.8 against 0.4), and the derate is not 1.
THRESHOLDS = {
    "slew_derate_from_library": 0.5,
    "input_threshold_pct_rise": 40.0,
    "input_threshold_pct_fall": 60.0,
    "output_threshold_pct_rise": 45.0,
    "output_threshold_pct_fall": 55.0,
    "slew_lower_threshold_pct_rise": 10.0,
    "slew_upper_threshold_pct_rise": 90.0,
    "slew_lower_threshold_pct_fall": 30.0,
    "slew_upper_threshold_pct_fall": 70.0,
}

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def drop_groups(text: str, head: str, want: int) -> str:
    """Remove every group whose first line matches `head` (a regex for the line after its indent), braces
    balanced; exactly `want` of them must be found."""
    lines = text.split("\n")
    out, k, found = [], 0, 0
    while k < len(lines):
        if re.match(r"\s*" + head, lines[k]):
            found += 1
            depth = lines[k].count("{") - lines[k].count("}")
            if depth <= 0:
                raise SystemExit(f"group {head!r} does not open on its first line")
            k += 1
            while depth > 0:
                depth += lines[k].count("{") - lines[k].count("}")
                k += 1
            continue
        out.append(lines[k])
        k += 1
    if found != want:
        raise SystemExit(f"{found} groups {head!r} found, expected {want}")
    return "\n".join(out)


def drop_lines(text: str, pattern: str, want: int) -> str:
    text, n = re.subn(r"\n[ \t]*" + pattern + r"[^\n]*", "", text)
    if n != want:
        raise SystemExit(f"{n} lines {pattern!r} dropped, expected {want}")
    return text


def drop_pin_line(text: str, pin: str, attribute: str) -> str:
    """Remove the `attribute` line of one pin group, among the simple attributes ahead of its first subgroup."""
    text, n = re.subn(r'(\n( +)pin \("%s"\) \{\n(?:\2    [^\n{}]*\n)*?)\2    %s :[^\n]*\n' % (pin, attribute),
                      r"\1", text)
    if n != 1:
        raise SystemExit(f"{n} {attribute} lines of pin {pin} dropped, expected 1")
    return text


def set_header(text: str, values: dict[str, float]) -> str:
    for name, value in values.items():
        text, n = re.subn(r"(\n    %s :)[^\n]*" % name, r"\g<1> %.10f;" % value, text)
        if n != 1:
            raise SystemExit(f"{n} header lines {name!r} set, expected 1")
    return text


def row(xs) -> str:
    return ", ".join(f"{x:.10f}" for x in xs)


def numbers(s: str) -> list[float]:
    return [float(x) for x in s.split(",")]


def rewrite_tables(cell: str, fall_axes: tuple[list[float], list[float]] | None) -> str:
    """Each timing table rewritten with its own axes (or the given fall axes for cell_fall and fall_transition)
    and values of zeros shaped by them."""
    for kind in TABLES:
        pat = re.compile(r'^( +)%s \("(\w+)"\) \{\n\s*index_1\("([^"]*)"\);\n\s*index_2\("([^"]*)"\);\n'
                         r"\s*values\(.*?\);\n\1\}" % kind, re.M | re.S)
        found = pat.findall(cell)
        if len(found) != 1:
            raise SystemExit(f"{len(found)} {kind} tables in {CELL}, expected 1")
        ind, tmpl, i1, i2 = found[0]
        i1, i2 = numbers(i1), numbers(i2)
        if fall_axes and kind in ("cell_fall", "fall_transition"):
            (i1, i2), tmpl = fall_axes, FALL_TEMPLATE
        zeros = ", \\\n".join([ind + '        "' + ", ".join(["0"] * len(i2)) + '"'] * len(i1)).lstrip()
        new = (f'{ind}{kind} ("{tmpl}") {{\n{ind}    index_1("{row(i1)}");\n{ind}    index_2("{row(i2)}");\n'
               f"{ind}    values({zeros});\n{ind}}}")
        cell = pat.sub(lambda m: new, cell)
    return cell


def base(src: str, fall_axes=None) -> str:
    first = src.index("\n    cell (")
    head = src[:first]
    start = src.index('\n    cell ("%s") {\n' % CELL)
    end = src.index("\n    cell (", start + 1)
    cell = src[start:end]

    head = drop_groups(head, r'wire_load\("', 4)
    head = drop_groups(head, r"power_lut_template ", 2)
    head = drop_groups(head, r"normalized_driver_waveform ", 1)
    head = drop_lines(head, r"/\* Wire load tables \*/", 1)
    head = drop_lines(head, r"default_wire_load(_mode)? :", 2)
    head = re.sub(r"\n\n+", "\n", head)
    if fall_axes:
        tmpl = re.search(r'( +)lu_table_template \("del_1_7_7"\) \{\n.*?\n\1\}\n', head, re.S)
        if not tmpl:
            raise SystemExit("no lu_table_template del_1_7_7 in the kit header")
        ind = tmpl.group(1)
        new = (f'{ind}lu_table_template ("{FALL_TEMPLATE}") {{\n'
               f'{ind}    variable_1 : "input_net_transition";\n'
               f'{ind}    variable_2 : "total_output_net_capacitance";\n'
               f'{ind}    index_1("1, 2, 3, 4, 5, 6, 7");\n{ind}    index_2("1, 2, 3, 4, 5, 6");\n{ind}}}\n')
        head = head[: tmpl.end()] + new + head[tmpl.end():]

    cell = drop_groups(cell, r"leakage_power \(\) \{", 2)
    cell = drop_groups(cell, r"internal_power \(\) \{", 1)
    cell = drop_lines(cell, r"cell_leakage_power :", 1)
    cell = drop_lines(cell, r"(rise_|fall_)?capacitance :", 3)
    cell = rewrite_tables(cell, fall_axes)

    text = head + cell + "\n}\n"
    # no number of a kit table is left: every values line holds zeros only
    for v in re.findall(r"values\((.*?)\);", text, re.S):
        nums = [float(x) for x in re.findall(r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?", v)]
        if not nums or any(nums):
            raise SystemExit(f"a values table is not all zeros: {v[:80]!r}")
    if re.search(r"power|wire_load", re.sub(r"(related_power_pin|primary_power|power_down_function|"
                                              r"switching_power_split_model|leakage_power_unit|"
                                              r"default_cell_leakage_power|default_leakage_power_density)",
                                              "", text)):
        raise SystemExit("a power or wire-load group is left")
    return text


def comment(what: str) -> str:
    return (f"/* Generated by `{COMMAND}` from the kit Liberty {kit.LIBRARY}__{kit.KIT_LIB_CORNER} ({kit.KIT_NAME}): "
            f"header and {CELL} only, every table's values set to 0, power, wire-load and driver-waveform groups "
            f"and pin capacitances dropped. Changed: {what} */\n")


def main() -> None:
    src = kit.kit_liberty_path().read_text()
    plain = base(src)
    cases = {
        "inv_1_axes_differ.lib": (
            "cell_fall and fall_transition of pin Y have their own axes, index_1 (%s) and index_2 (%s), "
            "under the template %s." % (row(FALL_INDEX_1), row(FALL_INDEX_2), FALL_TEMPLATE),
            base(src, (FALL_INDEX_1, FALL_INDEX_2))),
        "no_default_max_transition.lib": (
            "the header's default_max_transition line removed.",
            drop_lines(plain, r"default_max_transition :", 1)),
        "no_max_capacitance.lib": (
            "the max_capacitance line of output pin Y removed.",
            drop_lines(plain, r"max_capacitance :", 1)),
        "no_max_transition.lib": (
            "the max_transition line of output pin Y removed.",
            drop_pin_line(plain, "Y", "max_transition")),
        "inv_1_thresholds_differ.lib": (
            "the header's %s." % ", ".join(f"{k} {v:g}" for k, v in THRESHOLDS.items()),
            set_header(plain, THRESHOLDS)),
    }
    for name, (what, text) in cases.items():
        (HERE / name).write_text(comment(what) + text)
        print(f"wrote {HERE / name} ({len(comment(what) + text)} characters)")


if __name__ == "__main__":
    main()
