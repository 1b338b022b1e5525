# Search windows fixed by hand

A search took about 322 clocks (32.2 us at 10 MHz). The sim bench gave the deferred search
an idle gap of 32.5 us, and the cal deck stopped 1.5 us after the search ended, with both
figures typed into the decks. The offset storage, the gate transfer and the hold clock
after each sample make the search 347 clocks (34.7 us) long. With the old decks it would
have been aborted in the sim bench's idle gap without any message (the controller keeps
an aborted search pending), and the cal deck would have ended during the check pair.

Fix:

- The controller states its length as SEARCH_CLOCKS: eight decisions of two phases, the
  transfer, the latch and three clocks for the synchronized CMP, then the check pair and
  the close.
- benches/lofic_search.inc holds that count with the clock period and the PGOOD settle
  count, and a window 10 % longer than the search. A test in tests/test_lofic_ctrl.py
  elaborates the RTL in Icarus and fails when the counts differ. The controller's own
  bench measures BUSY on every search against SEARCH_CLOCKS.
- The cal deck stops 1 us after that window, and it voids the run when BUSY falls later
  than the window.
- The sim bench moves every event after the power-up search by the amount that the
  search's window needs, and gives the deferred search an idle gap of its window plus two
  clocks (38.4 us for 34.7 us). A second test has ngspice evaluate that gap and holds it
  to the same 10 %.
- The controller's bench now raises CAL_REQ and drops IDLE 0 to 5 clocks later. This
  covers the request first seen in the last idle clock and the search started in it; each
  time the search stays pending and runs whole in the next gap.

Figures: the cal bench at the three corners shows the search from 4.30 us to 39.00 us,
inside its window, which ends at 42.62 us.
