* Glitch-free clock select, output gate and driver
.subckt outbuf vdd vss clk ref bypass out_en osc_off out

* select and clear inputs
Nbypass_b_n bypass_b bypass vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: static select
Nbypass_b_p bypass_b bypass vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: static select
Nclear_b_n clear_b osc_off vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: static clear
Nclear_b_p clear_b osc_off vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: static clear

* interlock requests
* Each side asks for the output only while the other side's final enable is low.
Nclkreq_pa clk_req_x bypass vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: request, off the clock path
Nclkreq_pb clk_req ref_en clk_req_x vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: request, off the clock path
Nclkreq_na clk_req bypass vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: request, off the clock path
Nclkreq_nb clk_req ref_en vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: request, off the clock path
Nrefreq_pa ref_req_x bypass_b vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: request, off the clock path
Nrefreq_pb ref_req clk_en ref_req_x vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: request, off the clock path
Nrefreq_na ref_req bypass_b vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: request, off the clock path
Nrefreq_nb ref_req clk_en vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: request, off the clock path

* VCO side local clock
Nclkb_n clkb clk vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: fanout 2 into 8 latch clock gates
Nclkb_p clkb clk vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ 3 fins: NMOS times the 1.26 drive ratio

* VCO side synchronizer, first flop on the rising edge
* osc_off clears both flops, so a stopped VCO can never hold its enable.
Ncm1_pass_n clk_req clkb cm1 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ncm1_pass_p clk_req clk cm1 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ncm1_out_pa cm1_out cm1 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ncm1_out_pb cm1_out clear_b vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ncm1_out_na cm1_out cm1 cm1_x vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ncm1_out_nb cm1_x clear_b vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ncm1_keep_p cm1_kp cm1_out vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Ncm1_keep_pc cm1 clkb cm1_kp vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Ncm1_keep_nc cm1 clk cm1_kn vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Ncm1_keep_n cm1_kn cm1_out vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes

Ncs1_pass_n cm1_out clk cs1 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ncs1_pass_p cm1_out clkb cs1 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ncs1_out_pb cs1_x osc_off vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ncs1_out_pa clk_sync cs1 cs1_x vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ncs1_out_na clk_sync cs1 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ncs1_out_nb clk_sync osc_off vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ncs1_keep_p cs1_kp clk_sync vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Ncs1_keep_pc cs1 clk cs1_kp vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Ncs1_keep_nc cs1 clkb cs1_kn vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Ncs1_keep_n cs1_kn clk_sync vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes

* VCO side enable flop on the falling edge
Ncm2_pass_n clk_sync clk cm2 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ncm2_pass_p clk_sync clkb cm2 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ncm2_out_pa cm2_out cm2 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ncm2_out_pb cm2_out clear_b vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ncm2_out_na cm2_out cm2 cm2_x vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ncm2_out_nb cm2_x clear_b vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ncm2_keep_p cm2_kp cm2_out vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Ncm2_keep_pc cm2 clk cm2_kp vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Ncm2_keep_nc cm2 clkb cm2_kn vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Ncm2_keep_n cm2_kn cm2_out vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes

Ncs2_pass_n cm2_out clkb cs2 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ncs2_pass_p cm2_out clk cs2 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ncs2_out_pb cs2_x osc_off vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ncs2_out_pa clk_en cs2 cs2_x vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ncs2_out_na clk_en cs2 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ncs2_out_nb clk_en osc_off vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ncs2_keep_p cs2_kp clk_en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Ncs2_keep_pc cs2 clkb cs2_kp vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Ncs2_keep_nc cs2 clk cs2_kn vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Ncs2_keep_n cs2_kn clk_en vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes

* reference side local clock
Nrefb_n refb ref vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: fanout 2 into 8 latch clock gates
Nrefb_p refb ref vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ 3 fins: NMOS times the 1.26 drive ratio

* reference side synchronizer, rising then falling edge
Nrm1_pass_n ref_req refb rm1 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch at 300 MHz
Nrm1_pass_p ref_req ref rm1 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch at 300 MHz
Nrm1_out_p rm1_out rm1 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch at 300 MHz
Nrm1_out_n rm1_out rm1 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch at 300 MHz
Nrm1_keep_p rm1_kp rm1_out vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Nrm1_keep_pc rm1 refb rm1_kp vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Nrm1_keep_nc rm1 ref rm1_kn vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Nrm1_keep_n rm1_kn rm1_out vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes

Nrs1_pass_n rm1_out ref rs1 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch at 300 MHz
Nrs1_pass_p rm1_out refb rs1 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch at 300 MHz
Nrs1_out_p ref_sync rs1 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch at 300 MHz
Nrs1_out_n ref_sync rs1 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch at 300 MHz
Nrs1_keep_p rs1_kp ref_sync vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Nrs1_keep_pc rs1 ref rs1_kp vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Nrs1_keep_nc rs1 refb rs1_kn vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Nrs1_keep_n rs1_kn ref_sync vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes

Nrm2_pass_n ref_sync ref rm2 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch at 300 MHz
Nrm2_pass_p ref_sync refb rm2 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch at 300 MHz
Nrm2_out_p rm2_out rm2 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch at 300 MHz
Nrm2_out_n rm2_out rm2 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch at 300 MHz
Nrm2_keep_p rm2_kp rm2_out vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Nrm2_keep_pc rm2 ref rm2_kp vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Nrm2_keep_nc rm2 refb rm2_kn vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Nrm2_keep_n rm2_kn rm2_out vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes

Nrs2_pass_n rm2_out refb rs2 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch at 300 MHz
Nrs2_pass_p rm2_out ref rs2 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch at 300 MHz
Nrs2_out_p ref_en rs2 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch at 300 MHz
Nrs2_out_n ref_en rs2 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch at 300 MHz
Nrs2_keep_p rs2_kp ref_en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Nrs2_keep_pc rs2 refb rs2_kp vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Nrs2_keep_nc rs2 ref rs2_kn vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Nrs2_keep_n rs2_kn ref_en vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes

* clock select
Nclkgate_pa clk_gated_b clk vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: 1.26 times the 1-fin equivalent, rounded
Nclkgate_pb clk_gated_b clk_en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: 1.26 times the 1-fin equivalent, rounded
Nclkgate_na clk_gated_b clk clk_gated_x vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: series pair equals a 1-fin inverter
Nclkgate_nb clk_gated_x clk_en vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: series pair equals a 1-fin inverter
Nrefgate_pa ref_gated_b ref vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: 1.26 times the 1-fin equivalent, rounded
Nrefgate_pb ref_gated_b ref_en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: 1.26 times the 1-fin equivalent, rounded
Nrefgate_na ref_gated_b ref ref_gated_x vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: series pair equals a 1-fin inverter
Nrefgate_nb ref_gated_x ref_en vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: series pair equals a 1-fin inverter
Nmux_pa mux clk_gated_b vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: 1.26 times the 1-fin equivalent, rounded
Nmux_pb mux ref_gated_b vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: 1.26 times the 1-fin equivalent, rounded
Nmux_na mux clk_gated_b mux_x vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: series pair equals a 1-fin inverter
Nmux_nb mux_x ref_gated_b vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: series pair equals a 1-fin inverter

* gate clocks
* The first gate latch runs on muxd, a delayed copy of mux, so it opens only after the
* second latch has closed. An out_en edge at the rising edge of mux then cannot race
* through both latches into a high pulse.
Nmuxb_n muxb mux vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: fanout 2 into 6 fins
Nmuxb_p muxb mux vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: NMOS times 1.26, rounded
Nmuxd_n muxd muxb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: fanout 2 into 2 fins
Nmuxd_p muxd muxb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: NMOS times 1.26, rounded

* out_en retiming latch, closes on the falling edge of mux
Nga_pass_n out_en muxd ga vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Nga_pass_p out_en muxb ga vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Nga_out_p ga_out ga vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Nga_out_n ga_out ga vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Nga_keep_p ga_kp ga_out vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Nga_keep_pc ga muxd ga_kp vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Nga_keep_nc ga muxb ga_kn vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Nga_keep_n ga_kn ga_out vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes

* clock gate latch, transparent while mux is low
Ngb_pass_n ga_out muxb gb vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ngb_pass_p ga_out mux gb vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ngb_out_p gate_en gb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ngb_out_n gate_en gb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: latch, 104 ps half period to settle
Ngb_keep_p gb_kp gate_en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Ngb_keep_pc gb muxb gb_kp vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Ngb_keep_nc gb mux gb_kn vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes
Ngb_keep_n gb_kn gate_en vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeper, off while the latch passes

* output gate
Ngate_pa gate_b mux vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: 1.26 times the 1-fin equivalent, rounded
Ngate_pb gate_b gate_en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: 1.26 times the 1-fin equivalent, rounded
Ngate_na gate_b mux gate_x vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: series pair equals a 1-fin inverter
Ngate_nb gate_x gate_en vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: series pair equals a 1-fin inverter

* driver
Ndrive1_n drive1 gate_b vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: fanout 4 into drive2
Ndrive1_p drive1 gate_b vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: NMOS times 1.26, rounded
Ndrive2_n drive2 drive1 vss vss nmos_rvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07 $ 5 fins: fanout 4 into drive3
Ndrive2_p drive2 drive1 vdd vdd pmos_rvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07 $ 6 fins: NMOS times 1.26, rounded
Ndrive3_n out drive2 vss vss nmos_rvt l=20n nfin=20 asej=1.84e-14 adej=1.84e-14 psej=6.08e-07 pdej=6.08e-07 $ 20 fins: fanout 4 into 10 fF and the BUFx4
Ndrive3_p out drive2 vdd vdd pmos_rvt l=20n nfin=25 asej=2.29e-14 adej=2.29e-14 psej=7.43e-07 pdej=7.43e-07 $ 25 fins: NMOS times 1.26

* wire load
Cbypass_b bypass_b vss {cwire}
Cclear_b clear_b vss {cwire}
Cclk_req_x clk_req_x vss {cwire}
Cclk_req clk_req vss {cwire}
Cref_en ref_en vss {cwire}
Cref_req_x ref_req_x vss {cwire}
Cref_req ref_req vss {cwire}
Cclk_en clk_en vss {cwire}
Cclkb clkb vss {cwire}
Ccm1 cm1 vss {cwire}
Ccm1_out cm1_out vss {cwire}
Ccm1_x cm1_x vss {cwire}
Ccm1_kp cm1_kp vss {cwire}
Ccm1_kn cm1_kn vss {cwire}
Ccs1 cs1 vss {cwire}
Ccs1_x cs1_x vss {cwire}
Cclk_sync clk_sync vss {cwire}
Ccs1_kp cs1_kp vss {cwire}
Ccs1_kn cs1_kn vss {cwire}
Ccm2 cm2 vss {cwire}
Ccm2_out cm2_out vss {cwire}
Ccm2_x cm2_x vss {cwire}
Ccm2_kp cm2_kp vss {cwire}
Ccm2_kn cm2_kn vss {cwire}
Ccs2 cs2 vss {cwire}
Ccs2_x cs2_x vss {cwire}
Ccs2_kp cs2_kp vss {cwire}
Ccs2_kn cs2_kn vss {cwire}
Crefb refb vss {cwire}
Crm1 rm1 vss {cwire}
Crm1_out rm1_out vss {cwire}
Crm1_kp rm1_kp vss {cwire}
Crm1_kn rm1_kn vss {cwire}
Crs1 rs1 vss {cwire}
Cref_sync ref_sync vss {cwire}
Crs1_kp rs1_kp vss {cwire}
Crs1_kn rs1_kn vss {cwire}
Crm2 rm2 vss {cwire}
Crm2_out rm2_out vss {cwire}
Crm2_kp rm2_kp vss {cwire}
Crm2_kn rm2_kn vss {cwire}
Crs2 rs2 vss {cwire}
Crs2_kp rs2_kp vss {cwire}
Crs2_kn rs2_kn vss {cwire}
Cclk_gated_b clk_gated_b vss {cwire}
Cclk_gated_x clk_gated_x vss {cwire}
Cref_gated_b ref_gated_b vss {cwire}
Cref_gated_x ref_gated_x vss {cwire}
Cmux mux vss {cwire}
Cmux_x mux_x vss {cwire}
Cmuxb muxb vss {cwire}
Cmuxd muxd vss {cwire}
Cga ga vss {cwire}
Cga_out ga_out vss {cwire}
Cga_kp ga_kp vss {cwire}
Cga_kn ga_kn vss {cwire}
Cgb gb vss {cwire}
Cgate_en gate_en vss {cwire}
Cgb_kp gb_kp vss {cwire}
Cgb_kn gb_kn vss {cwire}
Cgate_b gate_b vss {cwire}
Cgate_x gate_x vss {cwire}
Cdrive1 drive1 vss {cwire}
Cdrive2 drive2 vss {cwire}
.ends
