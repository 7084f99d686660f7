outbuf: narrowest output pulse while bypass switches between the VCO clock and the reference
.include ../cells/outbuf.sp
.param phase=0
.param tclk={1/4.8e9} tref={1/300e6} shift={phase*tclk/16}
.param to_ref={2.5n+shift} to_vco={8.5n+shift}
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

* bypass up at to_ref, down at to_vco
Vsel_src sel_src 0 PWL(0 {vdd} {to_ref} {vdd} {to_ref+15p} 0 {to_vco} 0 {to_vco+15p} {vdd})
Nsel_n bypass sel_src 0 0 nmos_rvt l=20n nfin=1
Nsel_p bypass sel_src vbench vbench pmos_rvt l=20n nfin=1
Ven en_src 0 {vdd}
Ren en_src out_en 1k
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

.tran 1p 13.2n 0 4p uic

* pulse widths from the first bypass edge on
* A pulse is timed between threshold crossings of out. Only pulses that end after
* the first bypass edge count, so a pulse cut by the switch is still seen. Edges of
* bypass in the first 0.5 ns are start-up steps of the uic run and are skipped.
.control
run
rusage all
let t = time
let vout = v(out)
let vsel = v(bypass)
let half = v(vdd)[0] / 2
let n = length(t)
let sel_edges = 0
let first_edge = 0
let second_edge = 0
let last = 0
let min_high = 1
let min_low = 1
let ref_delay = 0
let vco_delay = 0
let i = 1
while i < n
  if (sel_edges < 2) & (t[i] > 0.5n)
    let ds = (vsel[i-1] - half) * (vsel[i] - half)
    if ds < 0
      let sel_edges = sel_edges + 1
      if sel_edges = 1
        let first_edge = t[i]
      else
        let second_edge = t[i]
      end
    end
  end
  let da = vout[i-1] - half
  let db = vout[i] - half
  if da * db < 0
    let tc = t[i-1] + (t[i] - t[i-1]) * da / (da - db)
    if (sel_edges > 0) & (last > 0)
      let width = tc - last
      if da > 0
        let min_high = min(min_high, width)
        if (sel_edges = 1) & (width > 1n) & (ref_delay = 0)
          let ref_delay = last - first_edge
        end
        if (sel_edges = 2) & (width < 0.5n) & (vco_delay = 0) & (last > second_edge)
          let vco_delay = last - second_edge
        end
      else
        let min_low = min(min_low, width)
      end
    end
    let last = tc
  end
  let i = i + 1
end
* a figure with no pulse or switch behind it stays undefined, which fails the run
if min(min_high, min_low) < 1
  let min_pulse_ps = min(min_high, min_low) * 1e12
end
if ref_delay > 0
  let to_ref_ns = ref_delay * 1e9
end
if vco_delay > 0
  let to_vco_ns = vco_delay * 1e9
end
echo "min_pulse_ps = $&min_pulse_ps"
echo "to_ref_ns = $&to_ref_ns"
echo "to_vco_ns = $&to_vco_ns"
.endc
.end
