* Grulatch benches: successive-approximation searches for trip points, in the .control
* language. Included by the search benches (offset, hysteresis, threshold) after a
* .control block that sets, one element a search:
*   s_lo, s_hi  the searched range, mV (the trip point must lie inside it)
*               (written as compose NAME values (a) (b): unbracketed, "-1 -2" is one
*               expression, -3)
*   s_pre       the input of the first decision, which sets the latch (mV)
*   s_code      the signed threshold code (-15..15; negative sets TH_NEG)
*   s_hyst      HYST_EN (0 or 1)
*   s_hold      clock cycles each trial input is held; its last decision is judged (2 in
*               the row benches, design review R6)
* and the scalar ntrials (at most 12, architecture.md "Sign-off time"; the bracket ends
* (s_hi - s_lo) / 2^ntrials wide, which must be 0.05 mV or finer) and the variable
* tripfile (the record file that grulatch.post reads).
* Each trial is one transient from t = 0 with a 200 ps print step (20 ps gave the same
* decisions at 3.3 times the CPU time, 500 ps moved one last trial; offset bench, tt, 3
* mismatch samples): s_pre decided at edge 0, the trial input from the falling edge at
* 20 ns, decided at edges 1 .. s_hold; OUT is read 18 ns after the last of them
* (28 ns + s_hold * 20 ns, 68 ns for 2 cycles), before the next edge. Each trial is recorded as
* `trial SEARCH K INPUT_MV DECISION`; a trial whose OUT is not within 30% of a rail is
* recorded as decision -1, which grulatch.post refuses.
.control
let nsearch = length(s_lo)
* ngspice cannot index a one-element vector: widen a single search's settings to two
* equal elements (only the first is used).
if nsearch eq 1
  let s_lo = s_lo * (0 * vector(2) + 1)
  let s_hi = s_hi * (0 * vector(2) + 1)
  let s_pre = s_pre * (0 * vector(2) + 1)
  let s_code = s_code * (0 * vector(2) + 1)
  let s_hyst = s_hyst * (0 * vector(2) + 1)
  let s_hold = s_hold * (0 * vector(2) + 1)
end
let s = 0
while s < nsearch
  let code = s_code[s]
  let mag = abs(code)
  let neg = code lt 0
  let b3 = floor(mag / 8)
  let b2 = floor(mag / 4) - 2 * floor(mag / 8)
  let b1 = floor(mag / 2) - 2 * floor(mag / 4)
  let b0 = mag - 2 * floor(mag / 2)
  let hy = s_hyst[s]
  let pre = s_pre[s]
  alterparam thneg = $&neg
  alterparam th3 = $&b3
  alterparam th2 = $&b2
  alterparam th1 = $&b1
  alterparam th0 = $&b0
  alterparam hyst = $&hy
  alterparam vpre_mv = $&pre
  let lo = s_lo[s]
  let hi = s_hi[s]
  let tstop = 28e-9 + 20e-9 * s_hold[s]
  let k = 0
  while k < ntrials
    let mid = (lo + hi) / 2
    alterparam vtrial_mv = $&mid
    reset
    tran 200p $&tstop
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
    echo "trial $&s $&k $&mid $&d" >> $tripfile
    if d < 0
      echo "search $&s: OUT at $&vout V is undecided at trial $&k"
      let k = ntrials
    end
    destroy all
    let k = k + 1
  end
  let s = s + 1
end
.endc
