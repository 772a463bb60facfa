* START CHECK, for the control block of every chain transient deck, after its tran and before any
* figure. The deck sets start_at, the time at which the reset request's cause ends: SETTLE's first
* fall in a deck that starts from an operating point, the POR's end in a power-up deck. rst must be
* high then and fall at the first rising LO edge after it. Otherwise the run did not start the way
* the deck's sequence assumes (an operating point lost with the POR timer empty, a step detector
* trip or a missing-REF hold at the start), so every reading is taken at the wrong time: the deck
* prints its finding and stops with no figure. The run must save v(xchip.rst), v(lop) and v(VDDA).
let start_rst = v(xchip.rst) - 0.5 * v(VDDA)
let start_lo = v(lop) - 0.5 * v(VDDA)
* a failed measure keeps its old value: start each one out of range
let start_high = -1
let start_edge = -1
let start_fall = -1
meas tran start_high find start_rst at=$&start_at
meas tran start_edge when start_lo=0 rise=1 from=$&start_at
meas tran start_fall when start_rst=0 fall=1 from=$&start_at
let start_lag = start_fall - start_edge
* rst follows the edge through the release flip-flop and two gates, a few ns
if (start_at le 0) or (start_high le 0) or (start_edge le start_at) or (start_fall le start_at) or (start_lag lt 0) or (start_lag gt 1u)
  echo "start: rst was not released at the first rising LO edge after $&start_at s (first edge $&start_edge s, rst fell at $&start_fall s, rst minus VDDA/2 there $&start_high V); no figures"
  quit
end
let start_lag_ns = start_lag * 1e9
echo "start: rst released $&start_lag_ns ns after the first rising LO edge after $&start_at s"
