* ----------------------------------------------------------------------------
* latch_check.inc  level-shifter outputs against their inputs
* ----------------------------------------------------------------------------

* Run after each operating point or DC sweep, whose every point is checked.
* A solution can hold a latch in the state its nodeset or the solver left it
* in, so an output that disagrees with its input, or one that cannot be read,
* voids the run.
let latch_faults = 0
foreach latch d0 d1 d2 d3 d4 d5 dac_en top_a top_b bot_a bot_b dummy dis
  let latch_in = -1
  let latch_out = -1
  let latch_bar = -1
  let latch_in = v(b_$latch) gt v(vddl)/2
  let latch_out = v(xdut.h_$latch) gt v(vddh)/2
  let latch_bar = v(xdut.hb_$latch) gt v(vddh)/2
  if vecmin(latch_in) lt 0 or vecmin(latch_out) lt 0 or vecmin(latch_bar) lt 0
    echo Error: latch $latch cannot be read
    let latch_faults = latch_faults + 1
  else
    if vecmax(latch_out ne latch_in) gt 0 or vecmax(latch_bar eq latch_out) gt 0
      echo Error: latch $latch disagrees with its input
      let latch_faults = latch_faults + 1
    end
  end
end
