# Ring footer rail shorted to a node

The first extraction of one stage showed the main nfets with drain and
source both on n, and the footer's drains on n. The wire that carries bot_k
from the core's source bar to the footer rose on metal2 at 0.75 um right of
the last core strip, which is where the n node's via stack stands, so the
two nets merged.

bot_k now rises 0.75 um to the right of the n node's column, between the
core and the n bank's stack, clear of both.
