# ecrl_and2: a throwaway ECRL AND2/NAND2 (not part of the library). It shows
# that a new combinational cell needs only its folder (tests/test_foundation.py).
kind = "ecrl"
summary = "ECRL AND2/NAND2 (test case)"
well = "PCLK"

[pins]
A    = { role = "dual_in",  pair = "AB", rail = "true" }
AB   = { role = "dual_in",  pair = "A",  rail = "false" }
B    = { role = "dual_in",  pair = "BB", rail = "true" }
BB   = { role = "dual_in",  pair = "B",  rail = "false" }
Y    = { role = "dual_out", pair = "YB", rail = "true" }
YB   = { role = "dual_out", pair = "Y",  rail = "false" }
PCLK = { role = "power_clock", phase = 1 }
VSS  = { role = "ground" }

[function]
Y = "A & B"
