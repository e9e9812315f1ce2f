Dootick ring core alone: IH frequency with the sampler's first flop rank as load

* SUPPLY AND BIAS
vsupply vdd 0 pwl(0 0 3n {vdd})
ibias 0 ibias pwl(0 0 3n 40u)
rbias ibias 0 5meg

* RES
* held high through the selector's output buffer, as under reset
vres resdrive 0 pwl(0 0 3n {vdd})
rres resdrive resin 100
xresbuf resin 0 0 vdd vdd res sky130_fd_sc_hd__buf_2
cres res 0 20f

* RING
xring res ibias p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 vdd 0 ring

* ROUTES AND FIRST FLOP RANK
* The flops stand for the phase sampler's first rank, with its clock held low through its leaf buffer.
vclock clockdrive 0 0
xleaf clockdrive 0 0 vdd vdd clock sky130_fd_sc_hd__clkbuf_4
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
xflop14 clock p14 0 0 vdd vdd held14 sky130_fd_sc_hd__dfxtp_1
xflop13 clock p13 0 0 vdd vdd held13 sky130_fd_sc_hd__dfxtp_1
xflop12 clock p12 0 0 vdd vdd held12 sky130_fd_sc_hd__dfxtp_1
xflop11 clock p11 0 0 vdd vdd held11 sky130_fd_sc_hd__dfxtp_1
xflop10 clock p10 0 0 vdd vdd held10 sky130_fd_sc_hd__dfxtp_1
xflop9 clock p9 0 0 vdd vdd held9 sky130_fd_sc_hd__dfxtp_1
xflop8 clock p8 0 0 vdd vdd held8 sky130_fd_sc_hd__dfxtp_1
xflop7 clock p7 0 0 vdd vdd held7 sky130_fd_sc_hd__dfxtp_1
xflop6 clock p6 0 0 vdd vdd held6 sky130_fd_sc_hd__dfxtp_1
xflop5 clock p5 0 0 vdd vdd held5 sky130_fd_sc_hd__dfxtp_1
xflop4 clock p4 0 0 vdd vdd held4 sky130_fd_sc_hd__dfxtp_1
xflop3 clock p3 0 0 vdd vdd held3 sky130_fd_sc_hd__dfxtp_1
xflop2 clock p2 0 0 vdd vdd held2 sky130_fd_sc_hd__dfxtp_1
xflop1 clock p1 0 0 vdd vdd held1 sky130_fd_sc_hd__dfxtp_1
xflop0 clock p0 0 0 vdd vdd held0 sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(vdd) v(p0) v(p5)
option trtol=1
tran 20p 30n 0 0.1n

let top = v(vdd)[length(v(vdd)) - 1]
let mid = top / 2

* IH PERIOD
* The last four periods before 30 ns set it; a ring with fewer than six edges reads by what it gave.
let edges = vector(40)
let count = 0
let index = 1
while index <= 40
  let edge = -1
  meas tran edge when v(p0)=$&mid rise=$&index
  if edge > 0
    let edges[count] = edge
    let count = count + 1
  end
  let index = index + 1
end
let f_ih = 0
if count > 1
  let f_ih = 1e-6 * (count - 1) / (edges[count - 1] - edges[0])
end
if count >= 6
  let f_ih = 4e-6 / (edges[count - 1] - edges[count - 5])
end
echo "f_ih_mhz = $&f_ih"
.endc

.end
