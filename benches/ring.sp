Dootick ring: IH and IL frequency, start-up from a supply ramp

* SUPPLY AND BIAS
vsupply vdd 0 pwl(0 0 3n {vdd})
ibias 0 ibias pwl(0 0 3n 40u)
rbias ibias 0 5meg

* RES
* res follows the supply while reset holds it high, then drops to IL at 30 ns. It comes through the same kit
* buffer and route load as in the converter.
vres resdrive 0 pwl(0 0 3n {vdd} 30n {vdd} 30.06n 0)
rres resdrive resin 100
xresbuf resin 0 0 vdd vdd res sky130_fd_sc_hd__buf_4
cres res 0 20f

* CLOCK
* The clock stops low after the IH phase. The IL phase then needs few time points, which keeps the run short.
vclock clockdrive 0 pulse(0 {vdd} 4n 60p 60p 2.44n 5n 6)
rclock clockdrive clk 150

* RING AND SAMPLER
xring res ibias p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 vdd 0 ring
xsampler p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 clk
+ phx14 phx13 phx12 phx11 phx10 phx9 phx8 phx7 phx6 phx5 phx4 phx3 phx2 phx1 phx0 vdd 0 phase_sampler

* ROUTES TO THE SAMPLER
croute0 p0 0 2f
croute1 p1 0 2f
croute2 p2 0 2f
croute3 p3 0 2f
croute4 p4 0 2f
croute5 p5 0 2f
croute6 p6 0 2f
croute7 p7 0 2f
croute8 p8 0 2f
croute9 p9 0 2f
croute10 p10 0 2f
croute11 p11 0 2f
croute12 p12 0 2f
croute13 p13 0 2f
croute14 p14 0 2f

* LOGIC LOAD
* one flop D pin each
cload14 phx14 0 2f
cload13 phx13 0 2f
cload12 phx12 0 2f
cload11 phx11 0 2f
cload10 phx10 0 2f
cload9 phx9 0 2f
cload8 phx8 0 2f
cload7 phx7 0 2f
cload6 phx6 0 2f
cload5 phx5 0 2f
cload4 phx4 0 2f
cload3 phx3 0 2f
cload2 phx2 0 2f
cload1 phx1 0 2f
cload0 phx0 0 2f

.control
set num_threads=1
save v(vdd) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13) v(p14)
* A tight truncation tolerance with a 0.4 ns step ceiling resolves the IH edges to about 0.1 %
* and lets the IL phase run in coarse steps.
option trtol=1
tran 50p 260n 0 0.4n

* LEVELS
let top = v(vdd)[length(v(vdd)) - 1]
let mid = top / 2
let level90 = 0.9 * top
meas tran ramp90 when v(vdd)=$&level90 rise=1
let switch = 30n

* IH EDGES OF P0
let edges = vector(40)
let count = 0
let index = 1
while index <= 40
  let edge = -1
  meas tran edge when v(p0)=$&mid rise=$&index
  if edge > 0 & edge < switch
    let edges[count] = edge
    let count = count + 1
  end
  let index = index + 1
end

* A ring that gives fewer than six IH edges is not running at IH: its frequency is what it gave,
* zero with fewer than two edges, and it has not started.
if count < 6
  let f_ih = 0
  if count > 1
    let f_ih = 1e-6 * (count - 1) / (edges[count - 1] - edges[0])
  end
  let start = 1000
else
  * SETTLED IH PERIOD
  * The last four periods before the switch set the reference.
  let settled = (edges[count - 1] - edges[count - 5]) / 4
  let f_ih = 1e-6 / settled

  * START-UP
  * The ring runs once every later period stays within 5 % of the settled one.
  let first = count - 1
  let index = count - 2
  while index >= 0
    let period = edges[index + 1] - edges[index]
    if abs(period - settled) > 0.05 * settled
      break
    end
    let first = index
    let index = index - 1
  end
  let start = (edges[first] - ramp90) * 1e9

  * MODE CHECK
  * A harmonic mode also has a steady period, so the phase of p5 against p0 is checked. In the
  * fundamental mode p5 falls about a sixth of a period after p0 rises, in the third harmonic half a period.
  let anchor = edges[count - 2]
  meas tran fall5 when v(p5)=$&mid fall=1 td=$&anchor
  let lag = (fall5 - anchor) / settled
  if lag < 0.08 | lag > 0.3
    let start = 1000
  end
end

* IL PERIOD
* The first rising edge on any node after the switch settles starts one full period there.
let from = switch + 10n
let best = 1
let best_second = 1
foreach node p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14
  let edge = -1
  meas tran edge when v($node)=$&mid rise=1 td=$&from
  if edge > 0 & edge < best
    let second = -1
    meas tran second when v($node)=$&mid rise=2 td=$&from
    if second > 0
      let best = edge
      let best_second = second
    end
  end
end
* a ring that stops after the switch has no IL frequency
let f_il = 0
if best_second > best
  let f_il = 1e-6 / (best_second - best)
end

echo "f_ih_mhz = $&f_ih"
echo "f_il_mhz = $&f_il"
echo "start_ns = $&start"
.endc

.end
