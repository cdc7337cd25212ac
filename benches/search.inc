* Grulatch benches: one successive-approximation search for a trip point, in the
* .control language; included by the search benches (offset, hysteresis) after a
* .control block that sets:
*   lo, hi      the searched range, mV (the trip point must lie inside it)
*   ntrials     trials (at most 12, architecture.md "Sign-off time"); the bracket ends
*               (hi - lo) / 2^ntrials wide, which must be 0.05 mV or finer
*   vpre_mv     the input of the first decision, which sets the latch (mV)
*   $tripfile   the record file (NAME.trials, read by grulatch.post)
* Each trial is one transient from t = 0: vpre_mv decided at edge 0, the trial input
* from the falling edge at 20 ns, decided at edges 1 and 2; OUT is read at 68 ns,
* after the last (2nd) decision of the trial (design review R6). A trial whose OUT is
* not within 30% of a rail is recorded as decision -1, which grulatch.post refuses.
.control
alterparam vpre_mv = $&vpre_mv
let k = 0
while k < ntrials
  let mid = (lo + hi) / 2
  alterparam vtrial_mv = $&mid
  reset
  run
  let vout = v(out)[length(v(out)) - 1]
  let d = -1
  if vout > 0.7 * vddc
    let d = 1
    let hi = mid
  end
  if vout < 0.3 * vddc
    let d = 0
    let lo = mid
  end
  echo "trial $&k $&mid $&d" >> $tripfile
  if d < 0
    echo "search $tripfile: OUT at $&vout V is undecided at trial $&k"
    let k = ntrials
  end
  destroy all
  let k = k + 1
end
.endc
