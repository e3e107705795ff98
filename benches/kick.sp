Comparator kickback into a ladder tap through 8 kohm
.param vdd=1.2 vcm=0.68

vsup vdd 0 {vdd}
ibias vdd nb 11u
xbias nb nb 0 0 sg13_lv_nmos w=4u l=2u ng=2

* Inputs 5 mV apart, so the decision is clean and the kick is that of a settled comparator.
vpos psrc 0 {vcm+2.5m}
vneg nsrc 0 {vcm-2.5m}
rpos psrc inp 200
rneg nsrc inn 8k

vclock clksrc 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclock clksrc clk 50

xdut inp inn clk nb q vdd 0 ravik_comparator
cq q 0 5f

.control
save vdd inn nsrc clk xdut.la xdut.lb
tran 2p 31n

* KICK AT THE DECISION
let kick = v(inn) - v(nsrc)
let latched = min(v(xdut.la), v(xdut.lb))
meas tran decided find kick when latched = 'vdd/2' fall=1 from=21n
let kick_mv = decided*1000

* CHARGE INTO THE TAP
let tapcharge = integ(-kick/8k)
meas tran qstart find tapcharge at=21n
meas tran qpeak max tapcharge from=21n to=26n
let kick_fc = (qpeak - qstart)*1e15

meas tran swing pp kick from=21n to=31n
let kick_pp_mv = swing*1000
echo "kick_mv = $&kick_mv"
echo "kick_fc = $&kick_fc"
echo "kick_pp_mv = $&kick_pp_mv"
.endc
.end
