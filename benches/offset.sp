Comparator input offset by a coarse and a fine search, one mismatch sample a run
.param vdd=1.2 vcm=0.68 vos=0

vsup vdd 0 {vdd}
ibias vdd nb 11u
xbias nb nb 0 0 sg13_lv_nmos w=4u l=2u ng=2

vpos psrc 0 {vcm+vos/2}
vneg nsrc 0 {vcm-vos/2}
rpos psrc inp 200
rneg nsrc inn 2k

vclock clksrc 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclock clksrc clk 50

xdut inp inn clk nb q vdd 0 ravik_comparator
cq q 0 5f

.control
* SEARCH SETTINGS
let limit = 20m                 ; a threshold beyond this is reported as no change of decision
let reach = 5m                  ; second probe, on the side that the first one points to
let resolution = 40m/16384      ; final bracket, that of a 14-step bisection over +-20 mV
let coarse = 32u                ; bracket that ends the coarse pass
let nudge = 0.4u                ; least step past an estimate
let linear = 0.2                ; largest latch imbalance still read as linear
let memory = 50u                ; narrower brackets follow the first cycle that differs
* Grid points of the imbalance, 1.5 to 4 ns into each cycle
compose readings values 150 160 170 180 200 225 250 275 300 325 350 375 400
let count = length(readings)

* Each probe is a whole three-cycle run. Beside its decision it gives the latch imbalance
* v(la) - v(lb) of every cycle on a 10 ps grid, 0.45 to 2.95 ns after the edge. Near a threshold
* the imbalance is linear in the input up to about 0.2 V, so each probe goes to the threshold
* interpolated at the latest time at which both bracket ends are still below that, stepped a
* little past it towards the farther end.
* The coarse pass takes 50 ps steps, which move the threshold by up to tens of microvolts, so the
* fine pass starts again at the coarse estimate with 10 ps steps and only its own probes form the
* final bracket. An earlier decision that changes inside a narrow bracket leaves a step in the
* later imbalance (decision memory), so there the first cycle that differs is interpolated.

* STATE
* Everything is declared before the first run. A vector first made after a run belongs to that
* run's plot, and linearize moves on to a new plot.
let low = 0
let high = 0
let lowseen = 0
let highseen = 0
let lowreading = vector(3*count)
let highreading = vector(3*count)
let lowhistory = vector(2)
let highhistory = vector(2)
let last = 0
let lastreading = vector(3*count)
let lasthistory = vector(2)
let before = 0
let beforereading = vector(3*count)
let beforehistory = vector(2)
let reading = vector(3*count)
let history = vector(2)
let slope = vector(3*count)
let candidate = 0
let found = 0
let same = 0
let estimate = 0
let guess = 0
let previous = 0
let middle = 0
let step = 0
let cycle = 2
let pick = 0
let a = 0
let b = 0
let index = 0
let point = 0
let half = 0
let decision = 0
let firstside = 0
let intended = -1
let misses = 0
let interpolated = 0
let widen = 0
let drive = 0
let probes = 0
let searching = 0
let stuck = 0
let complete = 1
let tmax = 50p
let target = coarse
let start = 0
let pass = 0
let slowest = 0

* SEARCH
while pass < 2
  let low = -limit
  let high = limit
  let lowseen = 0
  let highseen = 0
  let interpolated = 0
  let intended = -1
  let misses = 0
  let probes = 0
  let searching = 1
  if pass = 1
    let tmax = 10p
    let target = resolution
    let start = estimate
  end

  while searching > 0
    * NEXT PROBE
    let drive = start
    if probes > 0
      if lowseen & highseen
        let cycle = 2
        if high - low < memory
          if lowhistory[1] <> highhistory[1]
            let cycle = 1
          end
          if lowhistory[0] <> highhistory[0]
            let cycle = 0
          end
        end
        let pick = -1
        let index = 0
        while index < count
          let a = lowreading[cycle*count + index]
          let b = highreading[cycle*count + index]
          if (abs(a) < linear) & (abs(b) < linear) & (a > b)
            let pick = index
          end
          let index = index + 1
        end
        let middle = (low + high)/2
        let previous = guess
        let guess = middle
        if pick >= 0
          let a = lowreading[cycle*count + pick]
          let b = highreading[cycle*count + pick]
          let guess = max(low, min(high, low + (high - low)*a/(a - b)))
        end

        * The step past the estimate is its last correction, four times larger after each miss.
        let step = (high - low)/64
        if interpolated > 0
          let step = abs(guess - previous)
        end
        let step = max(step, nudge)*4^misses
        let interpolated = 1
        if guess - low > high - guess
          let intended = 0
          let drive = guess - step
          if (high - guess < target) & (high - drive < target)
            let drive = high - 0.999*target
          end
          if drive <= low
            let drive = (guess + low)/2
          end
        else
          let intended = 1
          let drive = guess + step
          if (guess - low < target) & (drive - low < target)
            let drive = low + 0.999*target
          end
          if drive >= high
            let drive = (guess + high)/2
          end
        end
        if (pick < 0) | (high - low <= 2*target)
          let drive = middle
          let intended = -1
        end
      else
        let intended = 1 - firstside
        if probes = 1
          if pass = 0
            let drive = reach*(1 - 2*firstside)
          else
            * Slopes of the coarse bracket, applied to the first fine probe. Each cycle gives the
            * input at which its own decision would change, and the nearest one ahead is taken.
            let estimate = start
            let found = 0
            let cycle = 0
            while cycle < 3
              let pick = -1
              let index = 0
              while index < count
                if (abs(lastreading[cycle*count + index]) < linear) & (slope[cycle*count + index] < 0)
                  let pick = index
                end
                let index = index + 1
              end
              if pick >= 0
                let candidate = start - lastreading[cycle*count + pick]/slope[cycle*count + pick]
                if (candidate - start)*(1 - 2*firstside) > 0
                  if (found = 0) | (abs(candidate - start) < abs(estimate - start))
                    let estimate = candidate
                    let found = 1
                  end
                end
              end
              let cycle = cycle + 1
            end
            if firstside = 1
              let drive = min(estimate - resolution/2, start - 0.999*resolution)
            else
              let drive = max(estimate + resolution/2, start + 0.999*resolution)
            end
            let widen = 8u
          end
        else
          * Extrapolated from the two latest probes, cycle by cycle where they share the earlier
          * decisions, and the nearest change ahead is taken
          let found = 0
          let cycle = 0
          while cycle < 3
            let same = 1
            if (cycle > 0) & (lasthistory[0] <> beforehistory[0])
              let same = 0
            end
            if (cycle > 1) & (lasthistory[1] <> beforehistory[1])
              let same = 0
            end
            let pick = -1
            let index = 0
            while (index < count) & (same > 0)
              let a = lastreading[cycle*count + index]
              let b = beforereading[cycle*count + index]
              if (abs(a) < linear) & (abs(b) < linear) & (abs(a) < abs(b)) & (a*b > 0)
                let pick = index
              end
              let index = index + 1
            end
            if pick >= 0
              let a = lastreading[cycle*count + pick]
              let b = beforereading[cycle*count + pick]
              let candidate = last + (before - last)*a/(a - b)
              if (candidate - last)*(1 - 2*firstside) > 0
                if (found = 0) | (abs(candidate - last) < abs(estimate - last))
                  let estimate = candidate
                  let found = 1
                end
              end
            end
            let cycle = cycle + 1
          end
          if found > 0
            let step = target/2*4^(misses - 1)
            if firstside = 1
              let drive = min(estimate - step, last - 0.999*target)
            else
              let drive = max(estimate + step, last + 0.999*target)
            end
          else
            if pass = 0
              let drive = limit*(1 - 2*firstside)
            else
              if firstside = 1
                let drive = high - widen
              else
                let drive = low + widen
              end
              let widen = widen*8
            end
          end
        end
        let drive = max(-limit, min(limit, drive))
      end
    end

    * PROBE
    alterparam vos = $&drive
    reset
    tran 10p 25n 0 $&tmax

    * The latch must resolve in the last cycle, otherwise decided fails and the run is void.
    let latched = min(v(xdut.la), v(xdut.lb))
    meas tran decided when latched = 'vdd/2' fall=1 from=21n to=24n
    meas tran qlevel find v(q) at=24.5n
    let decision = 0
    if qlevel > vdd/2
      let decision = 1
    end
    let half = vdd[0]/2
    linearize v(xdut.la) v(xdut.lb) v(q)
    let history[0] = v(q)[450] gt half
    let history[1] = v(q)[1450] gt half
    let index = 0
    while index < 3*count
      let point = floor(index/count)*1000 + readings[index % count]
      let reading[index] = v(xdut.la)[point] - v(xdut.lb)[point]
      let index = index + 1
    end

    * BRACKET
    if (intended >= 0) & (decision <> intended)
      let misses = misses + 1
    else
      let misses = 0
    end
    if probes = 0
      let firstside = decision
    end
    let before = last
    let beforereading = lastreading
    let beforehistory = lasthistory
    let last = drive
    let lastreading = reading
    let lasthistory = history
    if decision = 1
      if (highseen = 0) | (drive < high)
        let high = drive
        let highreading = reading
        let highhistory = history
      end
      let highseen = 1
    else
      if (lowseen = 0) | (drive > low)
        let low = drive
        let lowreading = reading
        let lowhistory = history
      end
      let lowseen = 1
    end
    let probes = probes + 1

    * STOP
    if lowseen & highseen
      if high - low <= target
        let searching = 0
      end
    end
    if (lowseen = 0) & (high <= -limit)
      let low = high
      let stuck = 1
      let searching = 0
    end
    if (highseen = 0) & (low >= limit)
      let high = low
      let stuck = 1
      let searching = 0
    end
    if (searching > 0) & (probes >= 40)
      let complete = 0
      let searching = 0
    end
  end

  * COARSE ESTIMATE
  * The guess for the last coarse bracket, and its slopes for each cycle whose earlier decisions
  * agree at both ends
  if pass = 0
    let estimate = (low + high)/2
    let cycle = 2
    if lowhistory[1] <> highhistory[1]
      let cycle = 1
    end
    if lowhistory[0] <> highhistory[0]
      let cycle = 0
    end
    let index = 0
    while index < 3*count
      let a = lowreading[index]
      let b = highreading[index]
      let slope[index] = 0
      if (abs(a) < linear) & (abs(b) < linear) & (a > b) & (floor(index/count) <= cycle)
        let slope[index] = (a - b)/(low - high)
        if floor(index/count) = cycle
          let estimate = low + (high - low)*a/(a - b)
        end
      end
      let index = index + 1
    end
  end
  let pass = pass + 1
  if stuck > 0
    let pass = 2
  end
end

* An offset at the edge of the search means the comparator never changed its decision. A search
* that has not closed in 40 probes prints no offset, which voids the run.
let offset = (low + high)/2
if abs(offset) > 19.9m
  let offset = 1
end
let offset_mv = offset*1000
if complete > 0
  echo "offset_mv = $&offset_mv"
end

* DECISION TIME
* Timed from the clock edge to the first latch output at half supply, with the input
* 0.5 mV either side of this sample's own threshold. The slower side is printed.
* The 20 ps step reads up to 0.8% faster than 10 ps (ff_hot).
foreach side -1 1
  let drive = (low + high)/2 + $side*0.5m
  alterparam vos = $&drive
  reset
  tran 10p 25n 0 20p
  let latched = min(v(xdut.la), v(xdut.lb))
  meas tran edge when v(clk) = 'vdd/2' rise=3
  meas tran decided when latched = 'vdd/2' fall=1 from=21n to=24n
  let slowest = max(slowest, decided - edge)
end
let decision_ns = slowest*1e9
echo "decision_ns = $&decision_ns"
.endc
.end
