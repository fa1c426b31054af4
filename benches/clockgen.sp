* clock generator with its loads, from a driven clock and a reset pulse

.csparam period={1/fclk}
.csparam half={vdd/2}

* supplies
* The supply ramps up so the flip-flops start from a real power-up, which also spares the operating point at ss_cold.
vdd vdd 0 pwl(0 0 200n {vdd})
vss vss 0 0

* clock and reset drivers
* Both sources are inverted by their drivers. clk rises at (n + 0.5) periods and rst is high from 3.2 to 9.2 periods.
vclk clk_src 0 pulse({vdd} 0 {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
xclk_n clk clk_src vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclk_p clk clk_src vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vrst rst_src 0 pulse({vdd} 0 {3.2/fclk} 1n 1n {6/fclk} {100/fclk})
xrst_n rst rst_src vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_p rst rst_src vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xdut vdd vss clk rst p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib rstl rp1 rp1b rp2 rp2b ch chb clockgen

* loads, 0.4 pF of switch gates on each phase, 50 fF on each reset line and 0.4 pF of OTA1's
* chopper gates on ch and chb
xl1 p1 vss cap_cmim w=16.3u l=16.3u
xl2 p1b vss cap_cmim w=16.3u l=16.3u
xl3 p1d vss cap_cmim w=16.3u l=16.3u
xl4 p1db vss cap_cmim w=16.3u l=16.3u
xl5 p2 vss cap_cmim w=16.3u l=16.3u
xl6 p2b vss cap_cmim w=16.3u l=16.3u
xl7 p2d vss cap_cmim w=16.3u l=16.3u
xl8 p2db vss cap_cmim w=16.3u l=16.3u
xl9 rsti vss cap_cmim w=5.8u l=5.8u
xl10 rstib vss cap_cmim w=5.8u l=5.8u
xl11 rstl vss cap_cmim w=5.8u l=5.8u
xl12 rp1 vss cap_cmim w=5.8u l=5.8u
xl13 rp1b vss cap_cmim w=5.8u l=5.8u
xl14 rp2 vss cap_cmim w=5.8u l=5.8u
xl15 rp2b vss cap_cmim w=5.8u l=5.8u
xl16 ch vss cap_cmim w=16.3u l=16.3u
xl17 chb vss cap_cmim w=16.3u l=16.3u

.control
* every node of the clock generator
set nodes = ( p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib rstl rp1 rp1b rp2 rp2b ch chb )
set nodes = ( $nodes xdut.cq xdut.cqb xdut.cn xdut.cbn )
set nodes = ( $nodes xdut.xdffc.m xdut.xdffc.mb xdut.xdffc.mf xdut.xdffc.s xdut.xdffc.sf )
set nodes = ( $nodes xdut.ckn xdut.ck xdut.f1n xdut.f1 xdut.f2n xdut.f2 xdut.a1 xdut.a2 )
set nodes = ( $nodes xdut.rstn xdut.rstd xdut.rs1 xdut.rs1b xdut.rl xdut.rlb )
set nodes = ( $nodes xdut.n1 xdut.n1b xdut.n1t xdut.n2 xdut.n2b xdut.n2t )
set nodes = ( $nodes xdut.xnor1.mid xdut.xnor2.mid xdut.xnand1.mid xdut.xnand2.mid )
set nodes = ( $nodes xdut.xfb1b.nl xdut.xfb1b.pl xdut.xfb2b.nl xdut.xfb2b.pl )
set nodes = ( $nodes xdut.xdff1.m xdut.xdff1.mb xdut.xdff1.mf xdut.xdff1.s xdut.xdff1.sf )
set nodes = ( $nodes xdut.xdff2.m xdut.xdff2.mb xdut.xdff2.mf xdut.xdff2.s xdut.xdff2.sf )
set nodes = ( $nodes xdut.xphase1.an xdut.xphase1.ap xdut.xphase1.pm xdut.xphase1.pt )
set nodes = ( $nodes xdut.xphase1.s1 xdut.xphase1.s2 xdut.xphase1.dn xdut.xphase1.dp )
set nodes = ( $nodes xdut.xphase1.dm xdut.xphase1.dt )
set nodes = ( $nodes xdut.xphase1.xslow1.nl xdut.xphase1.xslow1.pl )
set nodes = ( $nodes xdut.xphase1.xslow2.nl xdut.xphase1.xslow2.pl )
set nodes = ( $nodes xdut.xphase2.an xdut.xphase2.ap xdut.xphase2.pm xdut.xphase2.pt )
set nodes = ( $nodes xdut.xphase2.s1 xdut.xphase2.s2 xdut.xphase2.dn xdut.xphase2.dp )
set nodes = ( $nodes xdut.xphase2.dm xdut.xphase2.dt )
set nodes = ( $nodes xdut.xphase2.xslow1.nl xdut.xphase2.xslow1.pl )
set nodes = ( $nodes xdut.xphase2.xslow2.nl xdut.xphase2.xslow2.pl )
save clk vdd $nodes
let t_stop = 12 * period
* The 10 ps print step is only the grid that linearize uses below. Between edges the solver may
* take 0.5 ns steps, which is six times faster than capping every step at the print step.
tran 0.01n $&t_stop 0 0.5n

* excursion beyond the rails, from the first clock edge on
let clocked = time gt 0.5 * period
let worst = 0
foreach node $nodes
  * A node missing from the netlist leaves a full volt here, which fails the row.
  let above = 1
  let below = 1
  let above = vecmax((v($node) - v(vdd)) * clocked)
  let below = vecmax(-v($node) * clocked)
  if above > worst
    let worst = above
  end
  if below > worst
    let worst = below
  end
end
let overshoot_mv = 1000 * worst
set overshoot = "$&overshoot_mv"

* edges on a uniform grid
* A window's ends fall inside long steps, where the trapezoids of integ would count half a step.
linearize clk p1 p1d p2 p2d rsti rstl rp1 rp2 ch chb
let last = length(time) - 1

* Edge times come from the time a signal spends above vdd/2 inside a window that holds one edge.
* This avoids meas, whose printed results would read as figures.

* non-overlap and lag, one settled cycle
let t_a = 6.75 * period
let t_b = 7.25 * period
let t_c = 7.75 * period
let first = (time gt t_a) * (time lt t_b)
let second = (time gt t_b) * (time lt t_c)
let p1_fall = t_a + integ((v(p1) gt half) * first)[last]
let p1d_fall = t_a + integ((v(p1d) gt half) * first)[last]
let p2_rise = t_b - integ((v(p2) gt half) * first)[last]
let p2_fall = t_b + integ((v(p2) gt half) * second)[last]
let p2d_fall = t_b + integ((v(p2d) gt half) * second)[last]
let p1_rise = t_c - integ((v(p1) gt half) * second)[last]
let gap12 = p2_rise - p1_fall
let gap21 = p1_rise - p2_fall
let lag1 = p1d_fall - p1_fall
let lag2 = p2d_fall - p2_fall
let nonoverlap_min_ns = 1e9 * min(gap12, gap21)
let nonoverlap_max_ns = 1e9 * max(gap12, gap21)
let lag_min_ns = 1e9 * min(lag1, lag2)

* reset edges
* rsti must move after the rising clk edge that follows a change of rst and before p1 rises, and rstl one period later.
* Each line must also hold its level everywhere else, once the first edges have set the flip-flops.
let ok = 1
let rsti_high = (v(rsti) gt half)
let rstl_high = (v(rstl) gt half)
let clk_high = (v(clk) gt half)
let p1_high = (v(p1) gt half)
foreach edge 3.5 4.5 9.5 10.5
  let t_a = ($edge - 0.25) * period
  let t_b = ($edge + 0.25) * period
  let window = (time gt t_a) * (time lt t_b)
  let clk_rise = t_b - integ(clk_high * window)[last]
  let p1_rise = t_b - integ(p1_high * window)[last]
  if $edge = 3.5
    let moved = t_b - integ(rsti_high * window)[last]
  end
  if $edge = 4.5
    let moved = t_b - integ(rstl_high * window)[last]
  end
  if $edge = 9.5
    let moved = t_a + integ(rsti_high * window)[last]
  end
  if $edge = 10.5
    let moved = t_a + integ(rstl_high * window)[last]
  end
  if moved < clk_rise
    let ok = 0
  end
  if moved > p1_rise
    let ok = 0
  end
end
let rsti_on = (time gt 3.75 * period) * (time lt 9.25 * period)
let rstl_on = (time gt 4.75 * period) * (time lt 10.25 * period)
let rsti_off = (time gt 0.75 * period) * (time lt 3.25 * period) + (time gt 9.75 * period)
let rstl_off = (time gt 1.75 * period) * (time lt 4.25 * period) + (time gt 10.75 * period)
if integ(rsti_high * rsti_off)[last] > 0
  let ok = 0
end
if integ(rstl_high * rstl_off)[last] > 0
  let ok = 0
end
if integ((1 - rsti_high) * rsti_on)[last] > 0
  let ok = 0
end
if integ((1 - rstl_high) * rstl_on)[last] > 0
  let ok = 0
end

* reset-short clocks, high inside reset and free of glitches outside
let t_in = 5.75 * period
let probe = (time gt t_in - 10e-9) * (time lt t_in + 10e-9)
if integ((v(rp1) gt half) * probe)[last] < 19e-9
  let ok = 0
end
let t_in = 6.25 * period
let probe = (time gt t_in - 10e-9) * (time lt t_in + 10e-9)
if integ((v(rp2) gt half) * probe)[last] < 19e-9
  let ok = 0
end
let outside = (time gt 1.75 * period) * (time lt 3.45 * period) + (time gt 9.6 * period)
if integ((v(rp1) gt half) * outside)[last] > 0
  let ok = 0
end
if integ((v(rp2) gt half) * outside)[last] > 0
  let ok = 0
end

* chopper clock: ch and chb each cross vdd/2 once between p1's fall and p2's rise, in two
* cycles running, and in opposite directions in the two cycles
let chop_ok = 1
let chop_margin = 1
foreach node ch chb
  let rose = 0
  foreach start 6.75 7.75
    let t_a = $start * period
    let t_b = ($start + 0.5) * period
    let window = (time gt t_a) * (time lt t_b)
    let high = integ((v($node) gt half) * window)[last]
    let p1_fall = t_a + integ((v(p1) gt half) * window)[last]
    let p2_rise = t_b - integ((v(p2) gt half) * window)[last]
    let before = integ((v($node) gt half) * (time gt t_a - 2n) * (time lt t_a))[last]
    if before > 1n
      let edge = t_a + high
    else
      let edge = t_b - high
      let rose = rose + 1
    end
    let early = edge - p1_fall
    let late = p2_rise - edge
    if early < chop_margin
      let chop_margin = early
    end
    if late < chop_margin
      let chop_margin = late
    end
  end
  if rose ne 1
    let chop_ok = 0
  end
end
let chop_margin_ns = 1e9 * chop_margin * chop_ok

echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "lag_min_ns = $&lag_min_ns"
echo "rst_ok = $&ok"
echo "overshoot_mv = $overshoot"
echo "chop_margin_ns = $&chop_margin_ns"
.endc

.end
