* Power-up figures of the front end

* Reads the run's v(smp), v(smn) and the bias probes vb_BRANCH, and the
* vector stop, the run's intended end.
.control
let reached = time[length(time) - 1]
let last = length(time) - 1

* Check that every block took its bias branch
let live = 1
foreach branch tia pa1 pa2 ofs se so de do
  let branch_ua = 1e6 * i(vb_$branch)[last]
  echo "bias branch $branch: $&branch_ua uA at the end"
  if abs(branch_ua - 50) gt 5
    let live = 0
  end
end

* Find the last time outside 10 mV
let residual = v(smp) - v(smn)
let outside = abs(residual) gt 0.01
let last_out = vecmax(outside * time)
let end_mv = 1e3 * residual[last]
let end_us = 1e6 * reached
let last_out_us = 1e6 * last_out
echo "residual $&end_mv mV at $&end_us us, last outside 10 mV at $&last_out_us us"

* Print the figures only for a live front end that settled
* The residual must stay inside for the last microsecond of the run, so that
* a residual still crossing the window at the end is not taken for settled.
if reached lt 0.9999 * stop
  echo "Error: the run stopped at $&end_us us"
else
  if live = 0
    echo "Error: a bias branch is not at its 50 uA"
  else
    if last_out gt stop - 1e-6
      echo "Error: the residual is not within 10 mV for the last microsecond"
    else
      let settle_us = last_out_us
      let residual_mv = abs(end_mv)
      print settle_us residual_mv
    end
  end
end
rusage time totiter traniter tranpoints accept rejected trantime
.endc
