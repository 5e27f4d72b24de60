# model: reference moved out of its own step

## 1. Failure

The first plant started every step at the reference pin edge. A reference
moved earlier by more than reference_delay_s (0.15 ns) then fell before the
start of its step and was clamped to it. In
`tests/test_plant.py::test_pump_charge_follows_error` with the synthetic
set, a -200 ps shift gave an error of +164.5 ps in place of +214.5 ps.

## 2. Fix

A step now starts a quarter reference period (2.5 ns) before its reference
edge (LEAD_IN in the plant), so shifts of either sign up to that size stay
in their own step. The controls of a step then take effect 2.5 ns before
its reference edge, which moves no comparison or pulse into another step
because the pulse lies at most 1.57 ns after the edge in the synthetic
set. The test now gives +214.5 ps for -200 ps and -185.5 ps for +200 ps.
