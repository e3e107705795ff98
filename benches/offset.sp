Comparator input offset by bisection, one mismatch sample a run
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
let low = -20m
let high = 20m
let step = 0
let slowest = 0
while step < 14
  let middle = (low + high)/2
  alterparam vos = $&middle
  reset
  tran 10p 25n

  * The latch must resolve in the last cycle, otherwise decided fails and the run is void.
  let latched = min(v(xdut.la), v(xdut.lb))
  meas tran decided when latched = 'vdd/2' fall=1 from=21n to=24n
  meas tran qlevel find v(q) at=24.5n

  if qlevel > vdd/2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

* An offset at the edge of the search means the comparator never changed its decision.
let offset = (low + high)/2
if abs(offset) > 19.9m
  let offset = 1
end
let offset_mv = offset*1000
echo "offset_mv = $&offset_mv"

* DECISION TIME
* Timed from the clock edge to the first latch output at half supply, with the input
* 0.5 mV either side of this sample's own threshold. The slower side is printed.
foreach side -1 1
  let drive = (low + high)/2 + $side*0.5m
  alterparam vos = $&drive
  reset
  tran 10p 25n
  let latched = min(v(xdut.la), v(xdut.lb))
  meas tran edge when v(clk) = 'vdd/2' rise=3
  meas tran decided when latched = 'vdd/2' fall=1 from=21n to=24n
  let slowest = max(slowest, decided - edge)
end
let decision_ns = slowest*1e9
echo "decision_ns = $&decision_ns"
.endc
.end
