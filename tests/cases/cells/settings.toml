# Generator settings of the test cells, as in cells/settings.toml. The width budgets of
# dpl_xor2 and strap_tg2 are one site over the 16 and 8 they were first drawn at.
margin = 3
floor = { z3_rlimit = 1000000, cpsat_conflicts = 1000 }

[nand2]
routing = "first"
measured_in = "python -m grapl.build --source tests/cases/cells, 2026-12-20"
place = { measured = { z3_rlimit = 1661, cpsat_conflicts = 0 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 } }
route = { measured = { z3_rlimit = 18841, cpsat_conflicts = 5 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 } }
compact = { measured = { z3_rlimit = 92912, cpsat_conflicts = 47 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 } }

[tg_and2]
routing = "first"
measured_in = "python -m grapl.build --source tests/cases/cells, 2026-12-20"
place = { measured = { z3_rlimit = 6208, cpsat_conflicts = 0 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 } }
route = { measured = { z3_rlimit = 97939, cpsat_conflicts = 41 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 } }
compact = { measured = { z3_rlimit = 48906, cpsat_conflicts = 3 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 } }

[edge_inv]
routing = "first"
measured_in = "python -m grapl.build --source tests/cases/cells, 2026-12-20"
place = { measured = { z3_rlimit = 284, cpsat_conflicts = 0 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 } }
route = { measured = { z3_rlimit = 11757, cpsat_conflicts = 0 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 } }
compact = { measured = { z3_rlimit = 51004, cpsat_conflicts = 20 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 } }

[nand2_mixed]
routing = "first"
measured_in = "python -m grapl.build --source tests/cases/cells, 2026-12-20"
place = { measured = { z3_rlimit = 1661, cpsat_conflicts = 0 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 } }
route = { measured = { z3_rlimit = 18841, cpsat_conflicts = 5 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 } }
compact = { measured = { z3_rlimit = 96889, cpsat_conflicts = 62 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 } }

[inv_fingered]
routing = "first"
measured_in = "python -m grapl.build --source tests/cases/cells, 2026-12-20"
place = { measured = { z3_rlimit = 1643, cpsat_conflicts = 0 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 } }
route = { measured = { z3_rlimit = 43843, cpsat_conflicts = 0 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 } }
compact = { measured = { z3_rlimit = 31124, cpsat_conflicts = 1 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 } }

[grt_ha_16]
routing = "first"
measured_in = "python -m grapl.build --source tests/cases/cells, 2026-12-20"
place = { measured = { z3_rlimit = 1045927, cpsat_conflicts = 2239 }, budget = { z3_rlimit = 3200000, cpsat_conflicts = 6800 } }
route = { measured = { z3_rlimit = 1066915, cpsat_conflicts = 669 }, budget = { z3_rlimit = 3300000, cpsat_conflicts = 2100 } }
compact = { measured = { z3_rlimit = 95517, cpsat_conflicts = 7 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 } }

[split_pass]
routing = "first"
measured_in = "python -m grapl.build --source tests/cases/cells, 2026-12-20"
place = { measured = { z3_rlimit = 1579, cpsat_conflicts = 0 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 } }
route = { measured = { z3_rlimit = 37890, cpsat_conflicts = 0 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 } }
compact = { measured = { z3_rlimit = 86169, cpsat_conflicts = 7 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 } }

[dpl_xor2]
routing = "second"
width_sites = 17
measured_in = "python -m grapl.build --source tests/cases/cells, 2026-12-20"
place = { measured = { z3_rlimit = 15289, cpsat_conflicts = 8 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 } }
route = { measured = { z3_rlimit = 430469, cpsat_conflicts = 233 }, budget = { z3_rlimit = 1300000, cpsat_conflicts = 1000 } }
compact = { measured = { z3_rlimit = 63092, cpsat_conflicts = 0 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 } }

[strap_tg2]
routing = "second"
width_sites = 9
measured_in = "python -m grapl.build --source tests/cases/cells, 2026-12-20"
place = { measured = { z3_rlimit = 5351, cpsat_conflicts = 0 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 } }
route = { measured = { z3_rlimit = 92851, cpsat_conflicts = 20 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 } }
compact = { measured = { z3_rlimit = 17724, cpsat_conflicts = 1 }, budget = { z3_rlimit = 1000000, cpsat_conflicts = 1000 } }

