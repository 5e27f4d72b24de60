# Ring bank pfets out of latch-up reach

The first sign-off run of the drawn ring failed Magic's full rules with 64
markers of LU.3 (p-diffusion within 15 um of an n-tap). The bank's
plate-bias pfets share one n-well strip along the bank, and its only tap sat
at the bank's right end, up to 20 um from the pfets of the first bits.

Every plate-bias pfet now has its own tap beside it, joined to the vddr
track, which moved to the bottom of the tracks so that the tap's metal2 does
not cross the band tracks that the switch gates drop to. DRC then passed in
the kit's KLayout deck and in Magic's full rules.
