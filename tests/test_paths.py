from pathlib import Path

import pytest

from lobar.measure import MeasureError
from lobar.paths import check, largest, netlist_straps, parse

CASES = Path(__file__).parent / "cases"

NETLIST = """xs_core_base_p padp basep strap l=0.81p r=0.0123 ; base port
xs_core_base_n padn basen strap l=0.81p r=0.0123
xs_var_base_p basep varbp strap l=1.11p r=0.0280
xs_var_base_n basen varbn strap l=1.11p r=0.0280
xs_bank_join_p basep bankbp strap l=6.50p r=0.0500
xs_bank_join_n basen bankbn strap l=6.50p r=0.0500
"""


def test_parse_reads_paths_and_straps():
    paths, straps = parse((CASES / "paths.log").read_text())
    assert paths[("lobar_var", "base_to_pair1")] == (1.312, 0.031, "var_base")
    assert paths[("lobar_core", "c1_loop")] == (0.214, 0.004, None)
    assert straps["bank_join"] == (6.5, 0.05)


def test_largest_is_inside_a_leaf_cell_whatever_the_order():
    paths, _ = parse((CASES / "paths.log").read_text())
    assert largest(paths) == (("lobar_var", "base_to_pair1"), 1.312)
    assert largest(dict(reversed(list(paths.items())))) == (("lobar_var", "base_to_pair1"), 1.312)


def test_straps_carried_by_the_netlist_pass():
    paths, straps = parse((CASES / "paths.log").read_text())
    assert check(paths, straps, netlist_straps([NETLIST])) == []


def test_a_strap_that_differs_or_is_missing_is_reported():
    paths, straps = parse((CASES / "paths.log").read_text())
    changed = NETLIST.replace("l=1.11p r=0.0280\nxs_var_base_n", "l=0.55p r=0.0280\nxs_var_base_n")
    problems = check(paths, straps, netlist_straps([changed]))
    assert problems == ["xs_var_base_p carries l=0.55p r=0.028 where the layout gives l=1.11p r=0.0280"]
    missing = "\n".join(line for line in NETLIST.splitlines() if "bank_join" not in line)
    assert check(paths, straps, netlist_straps([missing])) == ["strap bank_join is in no netlist"]


def test_a_netlist_strap_with_no_printed_path_is_reported():
    paths, straps = parse((CASES / "paths.log").read_text())
    stale = NETLIST + "xs_old_bus_p basep oldp strap l=4.00p r=0.0100\n"
    assert check(paths, straps, netlist_straps([stale])) == ["xs_old_bus_p carries no path that the layout prints"]


def test_a_large_path_without_a_strap_is_reported():
    paths, straps = parse((CASES / "paths.log").read_text())
    paths[("lobar_core", "c1_loop")] = (0.6, 0.004, None)
    assert check(paths, straps, netlist_straps([NETLIST])) == [
        "path lobar_core c1_loop (0.600 pH) names no printed strap"]


def test_garbled_or_empty_output_fails():
    with pytest.raises(MeasureError):
        parse((CASES / "paths_garbled.log").read_text())
    with pytest.raises(MeasureError):
        parse("lobar_core: 60.00 um x 40.00 um\n")
