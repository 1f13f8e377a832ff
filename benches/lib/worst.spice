* worst: the worst-of pick, the largest or the smallest of several measured values
* Or of a waveform's samples inside a mask. Every worst-of of the benches is this code.
* In:  wo_vals (vector): the candidates, a list or a waveform. Build a list by index
*        (let wo_vals = vector(2), let wo_vals[0] = a, let wo_vals[1] = b): compose reads its
*        values as one expression, so a negative value would be subtracted from the one before.
*      wo_use (vector, as long as wo_vals): 1 where a candidate counts, 0 where not (a list: all
*        1, e.g. let wo_use = 1 + 0*wo_vals; a waveform: wn_use of window.spice).
*      wo_ok (vector): 1 when every candidate was measured (the decks' flags, wn_ok); 0 when
*        any was not: the pick is then no value, since the missing one might be the worst.
*      wo_sign (vector): 1 for the largest, -1 for the smallest.
* Out: wo_pick: the pick; wo_good: 1 when picked, 0 when not (a flag of 0, no candidate counted,
*      wo_vals absent or of another length than wo_use).
let wo_good = 0
let wo_good = wo_ok and (length(wo_use) eq length(wo_vals)) and (vecmax(wo_use) gt 0) and (abs(wo_sign) eq 1)
let wo_pick = 0
if wo_good
  let wo_pick = wo_sign*vecmax(wo_sign*wo_vals*wo_use - 1e30*(1 - wo_use))
end
unlet wo_vals wo_use wo_ok wo_sign
