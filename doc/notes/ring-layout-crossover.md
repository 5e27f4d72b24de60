# Ring crossover link on the wrong track

The first LVS of the whole ring (Magic extraction, netgen, on a copy of the
schematic without wire estimates) found 67 nets against 66: the gates of
in_n in stage 0 formed a net of their own. In the crossing link from stage 3
to stage 0 the p3 wire jogs from the p track to the n track on metal4 and
drops to metal3 at its end, but the via was placed at the wire's starting
track, where no metal3 arrived.

The via now goes where the wire's metal3 piece starts, which is right for
the crossing wires and the straight ones alike. LVS then matched uniquely.
