*ng_script
* Run a channel point until its window holds two whole fire periods
* The including deck sets fire_level (half of VDD, at which ph1 counts as a fire), window_start,
* run_stop (the longest run), hold_until (the earliest stop) and end_ratio (1 at ratios 0 and 1).
* A fire starts a period at a middle ratio, and at an end ratio only when it comes four cycles or more
* after the one before, which always starts a new burst. The window must also show the loop idle, by a
* gap of four cycles or more between two of its fires, which always holds a skipped sample: a gap of
* three can hold a band sample and no skipped one, and a gap back to a fire before the window shows
* nothing inside it. These rules count no more periods than scripts/channel_figures.py does, so a run
* stopped here holds what the figures need, and a run that reaches run_stop is judged by the figures
* alone.

.control
let period_starts = 0
let idle_seen = 0
let last_fire = -1
let now = 0

* break at each rising ph1
stop when v(xdut.xcore.ph1) > $&fire_level
tran 2n $&run_stop 0 5n uic
let now = time[length(time) - 1]
while now < run_stop - 1n
  if now >= window_start + 250n
    if last_fire >= window_start + 250n & now - last_fire > 1.75u
      let idle_seen = 1
    end
    if end_ratio = 0 | now - last_fire > 1.75u
      let period_starts = period_starts + 1
    end
  end
  let last_fire = now
  if period_starts >= 3 & idle_seen = 1
    break
  end
  delete all
  stop when v(xdut.xcore.ph1) < $&fire_level
  resume
  let now = time[length(time) - 1]
  if now >= run_stop - 1n
    break
  end
  delete all
  stop when v(xdut.xcore.ph1) > $&fire_level
  resume
  let now = time[length(time) - 1]
end

* let the last fire finish and its clock cycle end
delete all
if now < run_stop - 1n
  let cut = now + 750n
  if cut < hold_until
    let cut = hold_until
  end
  if cut < run_stop
    stop when time > $&cut
  end
  resume
end
delete all
let window_stop = time[length(time) - 1]
print window_stop
.endc
