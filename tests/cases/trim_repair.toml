# Decision-rule cases for lirsam.trim with the repair (design review R22): how a die's level tests
# come out, column by column, and what the trim must do with them.
# screen: whether a level-0 test opens every search (the production tester program: true).
# fail: the physical columns of the failing bits of each level test with the repair unused (L0 is
# the screen); fail_rep: the same with the repair in use (the spare is column 16). [] is a pass,
# "all" every column of the die (0..15, or 0..16 but the cut-off one with the repair in use), -1 a
# failure in no column (RDY). A level missing from fail_rep fails as in fail, but with the
# replaced column's failures taken out (the repair moves that column's bits to the spare).
# kept: the level kept, 0 for a rejected die; reason: a key of lirsam.trim.REASONS ("" when kept);
# repaired: the column replaced, -1 if none; tried: the level tests in the order the trim runs them
# ("L3 search", "L2 confirm rep 5": run with column 5 replaced, ...).

[[die]]
name = "R22: VM short in column 5 at fs, every column fails L3, the short alone fails L2: repaired, kept L1"
screen = true
fail = { L0 = [], L3 = "all", L2 = [5], L1 = [] }
kept = 1
reason = ""
repaired = 5
tried = ["L0 screen", "L3 search", "L2 search",
         "L0 screen rep 5", "L3 search rep 5", "L2 search rep 5", "L1 confirm rep 5"]

[[die]]
name = "R22 without the repair: VM shorts in columns 5 and 9, only L1 passes: rejected"
screen = true
fail = { L0 = [], L3 = "all", L2 = [5, 9], L1 = [] }
kept = 0
reason = "only_l1"
repaired = -1
tried = ["L0 screen", "L3 search", "L2 search", "L1 search"]

[[die]]
name = "a cell node bridged to VSS in column 3: repaired at level 0, then kept L2"
screen = true
fail = { L0 = [3], L3 = [3], L2 = [3], L1 = [3] }
kept = 2
reason = ""
repaired = 3
tried = ["L0 screen", "L0 screen rep 3", "L3 search rep 3", "L2 confirm rep 3"]

[[die]]
name = "failures at level 0 in two columns: rejected without a repair"
screen = true
fail = { L0 = [2, 11], L3 = [2, 11], L2 = [2, 11], L1 = [2, 11] }
kept = 0
reason = "l0_columns"
repaired = -1
tried = ["L0 screen"]

[[die]]
name = "RDY wrong at level 0 (a failure in no column): rejected"
screen = true
fail = { L0 = [-1], L3 = [-1], L2 = [-1], L1 = [-1] }
kept = 0
reason = "l0_columns"
repaired = -1
tried = ["L0 screen"]

[[die]]
name = "the spare also fails at level 0: rejected after its repair"
screen = true
fail = { L0 = [3], L3 = [3], L2 = [3], L1 = [3] }
fail_rep = { L0 = [16], L3 = [16], L2 = [16], L1 = [16] }
kept = 0
reason = "l0_after_repair"
repaired = 3
tried = ["L0 screen", "L0 screen rep 3"]

[[die]]
name = "the spare fails at L3 after a repair at L3: a failing level, kept L1"
screen = true
fail = { L0 = [], L3 = [7], L2 = [], L1 = [] }
fail_rep = { L0 = [], L3 = [16], L2 = [], L1 = [] }
kept = 1
reason = ""
repaired = 7
tried = ["L0 screen", "L3 search", "L0 screen rep 7", "L3 search rep 7", "L2 search rep 7", "L1 confirm rep 7"]

[[die]]
name = "the spare fails at L2 and L3 (a VM short of its own) after a repair at L2: only L1 passes, rejected"
screen = true
fail = { L0 = [], L3 = "all", L2 = [5], L1 = [] }
fail_rep = { L0 = [], L3 = "all", L2 = [16], L1 = [] }
kept = 0
reason = "only_l1"
repaired = 5
tried = ["L0 screen", "L3 search", "L2 search", "L0 screen rep 5", "L3 search rep 5", "L2 search rep 5", "L1 search rep 5"]

[[die]]
name = "one repair only: a second column failing at L3 after the repair is a failing level"
screen = true
fail = { L0 = [], L3 = [2], L2 = [], L1 = [] }
fail_rep = { L0 = [], L3 = [9], L2 = [], L1 = [] }
kept = 1
reason = ""
repaired = 2
tried = ["L0 screen", "L3 search", "L0 screen rep 2", "L3 search rep 2", "L2 search rep 2", "L1 confirm rep 2"]

[[die]]
name = "the confirmation fails in one column: repaired there, the search restarts"
screen = true
fail = { L0 = [], L3 = [], L2 = [4], L1 = [] }
fail_rep = { L0 = [], L3 = [], L2 = [], L1 = [] }
kept = 2
reason = ""
repaired = 4
tried = ["L0 screen", "L3 search", "L2 confirm", "L0 screen rep 4", "L3 search rep 4", "L2 confirm rep 4"]

[[die]]
name = "sound die: the repair stays unused, kept L2"
screen = true
fail = { L0 = [], L3 = [], L2 = [], L1 = [] }
kept = 2
reason = ""
repaired = -1
tried = ["L0 screen", "L3 search", "L2 confirm"]

[[die]]
name = "no screen (the die benches' search): a one-column failure at L3 is repaired, restart at L3"
screen = false
fail = { L3 = [6], L2 = [], L1 = [] }
kept = 2
reason = ""
repaired = 6
tried = ["L3 search", "L3 search rep 6", "L2 confirm rep 6"]

[[die]]
name = "every level fails in two columns with the repair unused: no pass"
screen = true
fail = { L0 = [], L3 = [1, 2], L2 = [1, 2], L1 = [1, 2] }
kept = 0
reason = "no_pass"
repaired = -1
tried = ["L0 screen", "L3 search", "L2 search", "L1 search"]
