divider ratio, clock-to-output delay and power at ratio codes m = 3 to 7
.include ../cells/div2.sp
.include ../cells/divm.sp
.include $ROOT/cells/divider.sp

.param fclk=4.8e9 m_code=7
.param tclk={1/fclk}
.csparam fclk_run={fclk}
.param m0={m_code-2*floor(m_code/2)} m1={floor(m_code/2)-2*floor(m_code/4)} m2={floor(m_code/4)}

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* clock through a converter-sized inverter, clk rises just after each k*tclk
Vsrc src 0 pulse({vdd} 0 0 15p 15p {tclk/2-15p} {tclk})
Ndrvp clk src vdrv vdrv pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Ndrvn clk src 0 0 nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07
Cw_clk clk 0 {cwire}

* reset released half a cycle before clock edge 4, ratio pins static
Vrst rst_src 0 pwl(0 {vdd} {3.5*tclk} {vdd} {3.5*tclk+15p} 0)
Rrst rst_src rst 1k
Vm0 m0_src 0 {vdd*m0}
Vm1 m1_src 0 {vdd*m1}
Vm2 m2_src 0 {vdd*m2}
Rm0 m0_src m0 1k
Rm1 m1_src m1 1k
Rm2 m2_src m2 1k

Xdut vdd 0 clk rst m0 m1 m2 out divider

* PFD and lock detector clock inputs, 8 fins of gate
Nlp lo out vdrv vdrv pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Nln lo out 0 0 nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Cw_out out 0 {cwire}
Cw_lo lo 0 {cwire}

.option method=trap

* Out rises on clock edges 4 + n*ratio, where ratio = 2*(m_code+1). The window from
* half a ratio after edge 4 to half a ratio after edge 4 + 3*ratio must hold exactly
* three rises of out (n = 1, 2, 3), counted sample by sample, and the period between
* the first and the third must be ratio clock cycles. A wrong count or period leaves
* the ratio's figures undefined, and echoing an undefined figure is an error that
* voids the run. The delay is timed from clk's rise on edge 4 + ratio to out's.
* The count is a mean times a length, which can miss a whole number by a rounding step,
* so it is compared to 3 within a half.
* No operating point: with div2 in the deck it does not converge at ff, so rst sets
* the state during the first cycles instead.
.control
let good = 0
foreach m 3 4 5 6 7
  alterparam m_code = $m
  reset
  let ratio = 2 * ($m + 1)
  let tclk = 1 / fclk_run
  let from = (4 + ratio / 2) * tclk
  let upto = (4 + 3.5 * ratio) * tclk
  let stop = upto + tclk
  tran 1p $&stop 0 1p uic
  rusage all
  let half = v(vdd)[0] / 2
  let inside = (time gt from) and (time lt upto)
  let high = v(out) gt half
  let points = length(time)
  let now = high[1,points-1]
  let before = high[0,points-2]
  let rising = (now gt before) and inside[1,points-1]
  let count = mean(rising) * length(rising)
  meas tran first_rise when v(out)=$&half rise=1 td=$&from
  meas tran third_rise when v(out)=$&half rise=3 td=$&from
  let edge = (4 + ratio) * tclk - tclk / 4
  meas tran clk_rise when v(clk)=$&half rise=1 td=$&edge
  meas tran out_rise when v(out)=$&half rise=1 td=$&edge
  meas tran supply avg i(vdd) from=$&from to=$&upto
  let cycles = (third_rise - first_rise) / (2 * tclk)
  echo "rises_m$m = $&count"
  if (abs(count - 3) lt 0.5) and (abs(cycles - ratio) lt 0.01)
    let period_ps = 1e12 * (third_rise - first_rise) / 2
    let delay_ps = 1e12 * (out_rise - clk_rise)
    let power_uw = -1e6 * supply * v(vdd)[0]
    echo "period_ps_m$m = $&period_ps"
    echo "delay_ps_m$m = $&delay_ps"
    echo "power_uw_m$m = $&power_uw"
    let good = good + 1
  else
    echo "divider_ratio: m = $m gives $&count rises and $&cycles clock cycles a period against $&ratio"
  end
  destroy all
end
if good lt 5
  echo "divider_ratio: $&good of 5 ratios right"
  echo "$&no_such_figure"
end
.endc
.end
