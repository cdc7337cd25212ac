* Grulatch benches: successive-approximation trip-point searches
* Set before inclusion, one element a search: s_lo s_hi (mV), s_pre (mV), s_code, s_hyst,
* s_hold (cycles); the scalar ntrials; the variable tripfile. With the variable
* relative_from set, searches from that index on are centred on the line through
* searches 0, 1 and 2 (trip(0) + code * LSB), s_lo and s_hi are offsets from that
* centre, and each takes relative_trials trials.
* Bracket each element as compose NAME values (a) (b): unbracketed, "-1 -2" is read as one
* expression, -3.
* A trip point at 0.05 mV is 0.35 mV at the preamplifier's outputs, under the default
* reltol's error on a 1.3 V node: with it the decisions about a trip point were not
* monotonic in the input.
.options reltol=1e-4

.control
let nsearch = length(s_lo)

* ngspice cannot index a one-element vector: widen a single search to two equal elements
if nsearch eq 1
  let s_lo = s_lo * (0 * vector(2) + 1)
  let s_hi = s_hi * (0 * vector(2) + 1)
  let s_pre = s_pre * (0 * vector(2) + 1)
  let s_code = s_code * (0 * vector(2) + 1)
  let s_hyst = s_hyst * (0 * vector(2) + 1)
  let s_hold = s_hold * (0 * vector(2) + 1)
end
let s_trip = 0 * s_lo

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
  let nt = ntrials

  * relative searches
  if $?relative_from
    let rf = $relative_from
    if s ge rf
      let lsb = (s_trip[1] - s_trip[2]) / (s_code[1] - s_code[2])
      let centre = s_trip[0] + (code - s_code[0]) * lsb
      let lo = centre + s_lo[s]
      let hi = centre + s_hi[s]
      let nt = $relative_trials
    end
  end

  * OUT is read 8 ns after the last deciding edge; a trial away from both rails is -1
  let tstop = 18e-9 + 20e-9 * s_hold[s]
  let k = 0
  while k < nt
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
      let k = nt
    end
    destroy all
    let k = k + 1
  end
  let s_trip[s] = (lo + hi) / 2
  let s = s + 1
end
.endc
