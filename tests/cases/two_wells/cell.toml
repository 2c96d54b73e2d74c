# two_wells: a test case (not part of the library) of the stick format's
# long gates and two NWells: a static inverter on the DC VDD beside an ECRL
# buffer on PCLK (tests/cases/sticks/two_wells.stk).
kind = "static"
summary = "static inverter in a VDD well beside an ECRL buffer in a PCLK well (test case)"
well = ["VDD", "PCLK"]        # static PMOS bodies on VDD, ECRL PMOS bodies on the power clock

[pins]
A    = { role = "static_in" }
Y    = { role = "static_out" }
IN   = { role = "dual_in",  pair = "INB",  rail = "true" }
INB  = { role = "dual_in",  pair = "IN",   rail = "false" }
OUT  = { role = "dual_out", pair = "OUTB", rail = "true" }
OUTB = { role = "dual_out", pair = "OUT",  rail = "false" }
PCLK = { role = "power_clock", phase = 1 }
VDD  = { role = "supply" }
VSS  = { role = "ground" }

[function]
Y = "~A"
OUT = "IN"
