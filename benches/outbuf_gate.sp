outbuf: narrowest output pulse while out_en gates the VCO clock
.include ../cells/outbuf.sp
.param phase=0
.param tclk={1/4.8e9} tref={1/300e6} shift={phase*tclk/16}
.param to_off={2.5n+shift} to_on={3.5n+shift}
.option method=trap

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* clocks behind c2c-sized inverters
Vclk_src clk_src 0 PULSE(0 {vdd} 0 15p 15p {tclk/2-15p} {tclk})
Nclk_n clk clk_src 0 0 nmos_rvt l=20n nfin=2
Nclk_p clk clk_src vbench vbench pmos_rvt l=20n nfin=3
Vref_src ref_src 0 PULSE({vdd} 0 50p 15p 15p {tref/2-15p} {tref})
Nref_n ref ref_src 0 0 nmos_rvt l=20n nfin=2
Nref_p ref ref_src vbench vbench pmos_rvt l=20n nfin=3

* out_en down at to_off, up at to_on
Ven_src en_src 0 PWL(0 0 {to_off} 0 {to_off+15p} {vdd} {to_on} {vdd} {to_on+15p} 0)
Nen_n out_en en_src 0 0 nmos_rvt l=20n nfin=1
Nen_p out_en en_src vbench vbench pmos_rvt l=20n nfin=1
Vsel sel_src 0 0
Rsel sel_src bypass 1k
Voff off_src 0 0
Roff off_src osc_off 1k

Xdut vdd 0 clk ref bypass out_en osc_off out outbuf

* 10 fF and a BUFx4 input
Cload out 0 10f
Nload_n load_x out 0 0 nmos_rvt l=20n nfin=2
Nload_p load_x out vbench vbench pmos_rvt l=20n nfin=2
Cload_x load_x 0 1f

* Start with the VCO clock selected and enabled. The run skips the operating point,
* because below about -20 C it fails with NaN on the latches of outbuf.
.ic v(xdut.cm1)={vdd} v(xdut.cs1)=0 v(xdut.cm2)={vdd} v(xdut.cs2)=0
.ic v(xdut.rm1)=0 v(xdut.rs1)={vdd} v(xdut.rm2)=0 v(xdut.rs2)={vdd}
.ic v(xdut.ga)={vdd} v(xdut.gb)=0

.tran 1p 4.5n 0 4p uic

* pulse widths from the first out_en edge on
* Only pulses that end after that edge count, so a pulse cut by the gate is still
* seen. The output must stay low from half a nanosecond after out_en falls. Edges of
* out_en in the first 0.5 ns are start-up steps of the uic run and are skipped.
.control
run
rusage all
let t = time
let vout = v(out)
let ven = v(out_en)
let half = v(vdd)[0] / 2
let n = length(t)
let en_edges = 0
let first_edge = 0
let second_edge = 0
let last = 0
let last_fall = 0
let first_rise = 0
let min_width = 1
let peak = 0
let i = 1
while i < n
  if (en_edges < 2) & (t[i] > 0.5n)
    if (ven[i-1] - half) * (ven[i] - half) < 0
      let en_edges = en_edges + 1
      if en_edges = 1
        let first_edge = t[i]
      else
        let second_edge = t[i]
      end
    end
  end
  if (en_edges = 1) & (t[i] > first_edge + 0.5n)
    let peak = max(peak, vout[i])
  end
  let da = vout[i-1] - half
  let db = vout[i] - half
  if da * db < 0
    let tc = t[i-1] + (t[i] - t[i-1]) * da / (da - db)
    if (en_edges > 0) & (last > 0)
      let min_width = min(min_width, tc - last)
    end
    if (en_edges = 1) & (da > 0)
      let last_fall = tc
    end
    if (en_edges = 2) & (da < 0) & (first_rise = 0)
      let first_rise = tc
    end
    let last = tc
  end
  let i = i + 1
end
let disabled_peak_mv = peak * 1e3
* a figure with no pulse or edge behind it stays undefined, which fails the run
if min_width < 1
  let min_pulse_ps = min_width * 1e12
end
if last_fall > 0
  let to_off_ps = (last_fall - first_edge) * 1e12
end
if first_rise > 0
  let to_on_ps = (first_rise - second_edge) * 1e12
end
echo "min_pulse_ps = $&min_pulse_ps"
echo "disabled_peak_mv = $&disabled_peak_mv"
echo "to_off_ps = $&to_off_ps"
echo "to_on_ps = $&to_on_ps"
.endc
.end
