import subprocess

import pytest

from conftest import ROOT, tool

NSGA = ROOT / "sizing" / "nsga.tcl"


def tcl(tmp_path, body):
    script = tmp_path / "script.tcl"
    script.write_text(f"source {{{NSGA}}}\nproc m {{objectives {{violation 0}}}} "
                      "{ return [dict create objectives $objectives violation $violation] }\n" + body)
    result = subprocess.run([tool("tclsh"), str(script)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout.split()


@pytest.mark.parametrize("a, b, expected", [
    ("[m {2 2 1}]", "[m {1 1 1}]", ["1", "0"]),        # better in two, equal in one
    ("[m {2 0 1}]", "[m {1 1 1}]", ["0", "0"]),        # each better somewhere
    ("[m {1 1 1}]", "[m {1 1 1}]", ["0", "0"]),        # equal
    ("[m {0 0 0}]", "[m {9 9 9} 0.1]", ["1", "0"]),    # feasible beats infeasible
    ("[m {0 0 0} 0.2]", "[m {9 9 9} 0.1]", ["0", "1"]),  # smaller violation wins
])
def test_dominance_in_both_orders(tmp_path, a, b, expected):
    assert tcl(tmp_path, f"puts [nsga::dominates {a} {b}]\nputs [nsga::dominates {b} {a}]\n") == expected


def test_fronts(tmp_path):
    out = tcl(tmp_path, """
set members [list [m {1 1 0}] [m {3 1 0}] [m {1 3 0}] [m {2 2 0}] [m {0 0 0}] [m {5 5 0} 1.0] [m {5 5 0} 0.5]]
foreach front [nsga::fronts $members] { puts [join $front ,] }
""")
    assert out == ["1,2,3", "0", "4", "6", "5"]


def test_crowding_gives_ends_infinity_and_inner_members_their_gaps(tmp_path):
    out = tcl(tmp_path, """
set members [list [m {0 4}] [m {1 3}] [m {3 1}] [m {4 0}]]
set distance [nsga::crowding $members {0 1 2 3}]
foreach i {0 1 2 3} { puts [dict get $distance $i] }
""")
    assert out[0] == "Inf" and out[3] == "Inf"
    # each objective spans 4: member 1 sees gaps of 3/4 in both, member 2 the same
    assert float(out[1]) == pytest.approx(1.5)
    assert float(out[2]) == pytest.approx(1.5)


def test_survivors_keep_the_best_front_then_the_most_isolated(tmp_path):
    # (1, 3) sits 0.1 from (1.1, 2.9), whose neighbours lie further off, so
    # its crowding distance is 0.55 against 1.5
    out = tcl(tmp_path, """
set members [list [m {0 4}] [m {1 3}] [m {1.1 2.9}] [m {4 0}] [m {0 0}] [m {9 9} 2]]
foreach member [nsga::survivors $members 3] { puts [join [dict get $member objectives] ,] }
""")
    assert sorted(out) == ["0,4", "1.1,2.9", "4,0"]


def test_survivors_in_reversed_order_keep_the_same_members(tmp_path):
    out = tcl(tmp_path, """
set members [lreverse [list [m {0 4}] [m {1 3}] [m {1.1 2.9}] [m {4 0}] [m {0 0}] [m {9 9} 2]]]
foreach member [nsga::survivors $members 3] { puts [join [dict get $member objectives] ,] }
""")
    assert sorted(out) == ["0,4", "1.1,2.9", "4,0"]


def test_offspring_stay_in_range_and_repeat_under_a_seed(tmp_path):
    body = """
nsga::reseed 7
set members {}
foreach point {{0 0 0} {1 1 1} {0.5 0.2 0.9} {0.3 0.7 0.1}} {
    lappend members [dict create objectives [list [lindex $point 0] [lindex $point 1]] violation 0 point $point]
}
set children [nsga::offspring [nsga::rank $members] 9]
puts [llength $children]
foreach child $children { foreach x $child { if {$x < 0 || $x > 1} { puts bad } } }
puts [join [lindex $children 0] ,]
"""
    first = tcl(tmp_path, body)
    second = tcl(tmp_path, body)
    assert first[0] == "9"
    assert "bad" not in first
    assert first == second
