# Sizer family cases: what each variant is expected to do, and which two CI checks.
# A sized variant must meet the locked limits of the loop, op and psrr benches at every corner
# and pass the agreement check. A refused variant's line must match its reason (a regular
# expression, case ignored). The expectations follow the plan's sizer, with the tail current
# as a design variable and a 25 uA budget.

[[variant]]
name = "base"
expect = "sized"

# The lighter load raises the unity-gain frequency to about 1.6 MHz at ss_hot, and the
# sizer keeps the mirror pole and the phase margin on their targets, so it sizes.
[[variant]]
name = "load_2pf"
expect = "sized"

[[variant]]
name = "load_4pf"
expect = "sized"

# gm1 near 68 uS asks for about 1.4 times the tail, close to the 25 uA budget
[[variant]]
name = "load_10pf"
expect = "sized"

[[variant]]
name = "load_20pf"
expect = "refused"
reason = "current"

[[variant]]
name = "bias_3ua"
expect = "sized"

# CI's sized variant, whose benches draw its own 4 uA bias
[[variant]]
name = "bias_4ua"
expect = "sized"
ci = true

[[variant]]
name = "bias_6ua"
expect = "refused"
reason = "supply current"

# gm1 of about 80 uS raises the tail to 7:4 of IBIAS, which stays within the current
# budget at every corner, so it sizes.
[[variant]]
name = "ugf_2mhz"
expect = "sized"

[[variant]]
name = "gain_70db"
expect = "refused"
reason = "DC gain"

# CI's refused variant, far beyond the gain levers
[[variant]]
name = "gain_80db"
expect = "refused"
reason = "DC gain"
ci = true
