# A z3 floor of exactly 2**32 - 1, the largest rlimit that z3 takes, so every z3 budget sits at the limit.
margin = 3
floor = { z3_rlimit = 4294967295, cpsat_conflicts = 1000 }

[nand2]
routing = "first"
measured_in = "not measured, counts made up to test the reader"
place   = { measured = { z3_rlimit = 0, cpsat_conflicts = 0 }, budget = { z3_rlimit = 4294967295, cpsat_conflicts = 1000 } }
route   = { measured = { z3_rlimit = 0, cpsat_conflicts = 0 }, budget = { z3_rlimit = 4294967295, cpsat_conflicts = 1000 } }
compact = { measured = { z3_rlimit = 0, cpsat_conflicts = 0 }, budget = { z3_rlimit = 4294967295, cpsat_conflicts = 1000 } }
