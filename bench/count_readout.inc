* ----------------------------------------------------------------------------
* count_readout.inc  Transient run and count read-back
* ----------------------------------------------------------------------------
* Inside .control, ">" redirects output, so comparisons use gt.
.csparam t_end = {t_stop}
.csparam vsup = {vdd}
.csparam fclk_v = {fclk}
.csparam need_window = {need_window}
.tran 5n {t_stop} uic
.control
set num_threads=1
save v(bitstream) v(int_rst) v(test_sel) v(pass) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
+ v(xdut.xi1.sip) v(xdut.xi1.sin) v(xdut.xi2.sip) v(xdut.xi2.sin) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(clk)
run
let half = vsup/2
let t_read = t_end - 20n

* No figure unless the transient reached its end and the window closed
* before the read-back, so an aborted run cannot print a count.
let t_last = time[length(time) - 1]
if t_last lt t_end - 1n
  echo "transient ended at $&t_last s, before $&t_end s"
  quit 1
end
* A run that need not close its window (need_window = 0) prints only that.
let release = t_end
let closed = 0
meas tran release when v(int_rst)=$&half fall=last > /dev/null
let t_close = release + 258/fclk_v
if t_close lt t_read
  let closed = 1
end
echo "window_closed = $&closed"
if closed eq 0
  if need_window gt 0
    echo "count window closes at $&t_close s, after the read-back"
    quit 1
  end
  quit 0
end
let count_out = 0
let weight = 256
foreach node c8 c7 c6 c5 c4 c3 c2 c1 c0
  meas tran level find v($node) at=$&t_read > /dev/null
  if level gt half
    let count_out = count_out + weight
  end
  let weight = weight/2
end
meas tran pass_level find v(pass) at=$&t_read > /dev/null
let pass_out = 0
if pass_level gt half
  let pass_out = 1
end
let t_window = t_end - release
meas tran vx1_v avg v(xdut.xi1.sip) from=$&release to=$&t_end > /dev/null
meas tran vx2_v avg v(xdut.xi2.sip) from=$&release to=$&t_end > /dev/null
let y1d = v(xdut.y1p) - v(xdut.y1n)
let y2d = v(xdut.y2p) - v(xdut.y2n)
meas tran y1_max max y1d from=$&release to=$&t_end > /dev/null
meas tran y1_min min y1d from=$&release to=$&t_end > /dev/null
meas tran y2_max max y2d from=$&release to=$&t_end > /dev/null
meas tran y2_min min y2d from=$&release to=$&t_end > /dev/null
echo "count = $&count_out"
echo "pass = $&pass_out"
print t_window vx1_v vx2_v y1_max y1_min y2_max y2_min
.endc
