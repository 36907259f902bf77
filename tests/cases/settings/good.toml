# One cell of each routing model, with made-up counts and the budgets that margin 3 gives them.
margin = 3
floor = { z3_rlimit = 1000000, cpsat_conflicts = 1000 }

[nand2]
routing = "first"
measured_in = "not measured, counts made up to test the reader"
place   = { measured = { z3_rlimit = 12345, cpsat_conflicts = 10 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 } }
route   = { measured = { z3_rlimit = 400000, cpsat_conflicts = 420 }, budget = { z3_rlimit = 1200000, cpsat_conflicts = 1300 } }
compact = { measured = { z3_rlimit = 0, cpsat_conflicts = 0 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 } }

[dpl_xor2]
routing = "second"
width_sites = 9
split = false
measured_in = "not measured, counts made up to test the reader"
place   = { measured = { z3_rlimit = 3333333, cpsat_conflicts = 40000 }, budget = { z3_rlimit = 10000000, cpsat_conflicts = 120000 } }
route   = { measured = { z3_rlimit = 2020738, cpsat_conflicts = 1701 }, budget = { z3_rlimit = 6100000, cpsat_conflicts = 5200 } }
compact = { measured = { z3_rlimit = 700000, cpsat_conflicts = 334 }, budget = { z3_rlimit = 2100000, cpsat_conflicts = 1100 } }
