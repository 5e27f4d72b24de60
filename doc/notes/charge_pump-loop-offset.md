# Pump null lies 11 to 22 ps from the phase detector's zero

The loop bench first calibrated the pulse code to a zero phase error at the
PFD inputs, with the pump held. In the locked runs that followed
(`signoff sim signoff/injclock.toml loop --corner tt,ss,ff`, schematic, run
loop5), the error at the PFD stayed within 3 ps, yet vctrl rose steadily
through the window. The net pump charge per reference cycle, expressed as
the phase error that would give it, was 21.6 ps at tt (vctrl 1.08 V),
10.7 ps at ss and 17.9 ps at ff.

The charge pump bench puts the arbiter's balance within 6 ps of the pump's
zero net charge at vctrl 0.9 V, so most of the offset arises in the loop at
the locked vctrl, with the real up and down drivers. The likely cause is
unequal charge from the steering gates at each switching edge, about 0.8 fC a
cycle at tt. The plan allows 10 ps between the arbiter's balance and the
pump's null, because the logic calibrates on lead, so this stands on the
pending list.

The loop bench now calibrates on the pump's net charge itself, read from the
slope of vctrl over three cycles with the pump running, which is what the
logic's calibration nulls. A first locked run also had the sign of its drift
correction reversed, and would have moved the code away from the null. That
was fixed at the same time.

Later scratch decks traced most of the offset at the typical corner to the
divider's slow output edge at the PFD pin rather than to the steering gates
(see the note on the divider's output edge and the pump null attempts). At
the slow corner a further 10 to 13 ps remains with a faster div edge.
