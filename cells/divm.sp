* programmable counter, divides clk by m + 1
.subckt divm vdd vss clk rst m0 m1 m2 out
* inverted clock
Nckbp ckb clk vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 0.84 fF of clock devices in 10 ps at ss
Nckbn ckb clk vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 0.84 fF of clock devices in 10 ps at ss
* skip, high for m = 3 and 4, when q3 is outside the window
Nskip_n2 skip m2 skip_x vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum: static decode
Nskip_n1 skip_x m1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum: static decode
Nskip_n0 skip_x m0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum: static decode
Nskip_p2 skip m2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum: static decode
Nskip_p1 skip m1 skip_y vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum: static decode
Nskip_p0 skip_y m0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum: static decode
* q1b for the m = 7 term
Nq1bp q1b q1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum: 0.5 fF in the whole clock-high phase
Nq1bn q1b q1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum: 0.5 fF in the whole clock-high phase
* feedback gate and flop 0 master, next = not (q1 + m2.m1)(q2 + m1.m0)(q3.(q2 + q1b) + skip) while
* clk is low. q1 to q3 are out delayed by one to three clocks, and the taps left in the product set
* the ratio: q1 for m = 3, q1.q2 for 4, q1.q2.q3 for 5, q2.q3 for 6 and q3.(q2 + q1b) for 7.
* The q2 + q1b term matters only at m = 7. With q3 alone there, the four flops form a Johnson
* counter whose other eight states run a cycle of three edges in eight clocks. The term sends
* those states to the right cycle, and a walk of all 16 states finds no other cycle at any m.
Nfb_ckn next ckb fb_n0 vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ stack of up to 7 into 0.3 fF in 10 ps at ss
Nfb_n1 fb_n0 q1 fb_n1 vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ stack of up to 7 into 0.3 fF in 10 ps at ss
Nfb_n21 fb_n0 m2 fb_k1 vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ stack of up to 7 into 0.3 fF in 10 ps at ss
Nfb_n12 fb_k1 m1 fb_n1 vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ stack of up to 7 into 0.3 fF in 10 ps at ss
Nfb_n2 fb_n1 q2 fb_n2 vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ stack of up to 7 into 0.3 fF in 10 ps at ss
Nfb_n11 fb_n1 m1 fb_k2 vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ stack of up to 7 into 0.3 fF in 10 ps at ss
Nfb_n10 fb_k2 m0 fb_n2 vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ stack of up to 7 into 0.3 fF in 10 ps at ss
Nfb_n3 fb_n2 q3 fb_n3 vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ stack of up to 7 into 0.3 fF in 10 ps at ss
Nfb_n1b fb_n3 q1b vss vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ stack of up to 7 into 0.3 fF in 10 ps at ss
Nfb_n2b fb_n3 q2 vss vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ stack of up to 7 into 0.3 fF in 10 ps at ss
Nfb_nskip fb_n2 skip vss vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ stack of up to 7 into 0.3 fF in 10 ps at ss
Nfb_ckp next clk fb_p0 vdd pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ stack of up to 4 into 0.3 fF in 10 ps at ss
Nfb_p1 fb_p0 q1 fb_u1 vdd pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ stack of up to 4 into 0.3 fF in 10 ps at ss
Nfb_p21 fb_u1 m2 vdd vdd pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ stack of up to 4 into 0.3 fF in 10 ps at ss
Nfb_p12 fb_u1 m1 vdd vdd pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ stack of up to 4 into 0.3 fF in 10 ps at ss
Nfb_p2 fb_p0 q2 fb_u2 vdd pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ stack of up to 4 into 0.3 fF in 10 ps at ss
Nfb_p11 fb_u2 m1 vdd vdd pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ stack of up to 4 into 0.3 fF in 10 ps at ss
Nfb_p10 fb_u2 m0 vdd vdd pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ stack of up to 4 into 0.3 fF in 10 ps at ss
Nfb_p3 fb_p0 q3 fb_u3 vdd pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ stack of up to 4 into 0.3 fF in 10 ps at ss
Nfb_p1b fb_p0 q1b fb_u4 vdd pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ stack of up to 4 into 0.3 fF in 10 ps at ss
Nfb_p2b fb_u4 q2 fb_u3 vdd pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ stack of up to 4 into 0.3 fF in 10 ps at ss
Nfb_pskip fb_u3 skip vdd vdd pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ stack of up to 4 into 0.3 fF in 10 ps at ss
* flop 0 slave, q0b = not next while clk is high
Nf0_sdp f0_sp next vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ stack of 2 into 0.35 fF in 10 ps at ss
Nf0_scp q0b ckb f0_sp vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ stack of 2 into 0.35 fF in 10 ps at ss
Nf0_scn q0b clk f0_sn vss nmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ stack of 2 at twice the keeper current
Nf0_sdn f0_sn next vss vss nmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ stack of 2 at twice the keeper current
Nf0_keep q0b out vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum: holds q0b high, and sets it under rst
* out driver, cleared by rst
* rst pulls out low against Noutp and the keeper then sets q0b high. Every reset here expects
* clk low, as div2 holds it, because the slaves are off then and nothing else fights.
Noutp out q0b vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 8 fins of PFD and lock detector input and flop 1, 0.69 fF in 10 ps at ss
Noutn out q0b vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 8 fins of PFD and lock detector input and flop 1, 0.69 fF in 10 ps at ss
Noutrst out rst vss vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ twice the out pull-up, which it overrides
* flop 1, q1 follows out one clock later, cleared by rst
Nf1_mdp f1_mp out vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ stack of 2 into 0.35 fF in 10 ps at ss
Nf1_mcp f1_m clk f1_mp vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ stack of 2 into 0.35 fF in 10 ps at ss
Nf1_mcn f1_m ckb f1_mn vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ stack of 2 into 0.35 fF in 10 ps at ss
Nf1_mdn f1_mn out vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ stack of 2 into 0.35 fF in 10 ps at ss
Nf1_sdp f1_sp f1_m vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ stack of 2 into 0.45 fF in 10 ps at ss
Nf1_scp q1 ckb f1_sp vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ stack of 2 into 0.45 fF in 10 ps at ss
Nf1_scn q1 clk f1_sn vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ stack of 2 into 0.45 fF in 10 ps at ss
Nf1_sdn f1_sn f1_m vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ stack of 2 into 0.45 fF in 10 ps at ss
Nf1_rst q1 rst vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum: the slave is off while rst holds clk low
* flop 2, q2 follows q1 one clock later, cleared by rst
Nf2_mdp f2_mp q1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ stack of 2 into 0.35 fF in 10 ps at ss
Nf2_mcp f2_m clk f2_mp vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ stack of 2 into 0.35 fF in 10 ps at ss
Nf2_mcn f2_m ckb f2_mn vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ stack of 2 into 0.35 fF in 10 ps at ss
Nf2_mdn f2_mn q1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ stack of 2 into 0.35 fF in 10 ps at ss
Nf2_sdp f2_sp f2_m vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ stack of 2 into 0.45 fF in 10 ps at ss
Nf2_scp q2 ckb f2_sp vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ stack of 2 into 0.45 fF in 10 ps at ss
Nf2_scn q2 clk f2_sn vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ stack of 2 into 0.45 fF in 10 ps at ss
Nf2_sdn f2_sn f2_m vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ stack of 2 into 0.45 fF in 10 ps at ss
Nf2_rst q2 rst vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum: the slave is off while rst holds clk low
* flop 3, q3 follows q2 one clock later, cleared by rst
Nf3_mdp f3_mp q2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ stack of 2 into 0.35 fF in 10 ps at ss
Nf3_mcp f3_m clk f3_mp vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ stack of 2 into 0.35 fF in 10 ps at ss
Nf3_mcn f3_m ckb f3_mn vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ stack of 2 into 0.35 fF in 10 ps at ss
Nf3_mdn f3_mn q2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ stack of 2 into 0.35 fF in 10 ps at ss
Nf3_sdp f3_sp f3_m vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ stack of 2 into 0.45 fF in 10 ps at ss
Nf3_scp q3 ckb f3_sp vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ stack of 2 into 0.45 fF in 10 ps at ss
Nf3_scn q3 clk f3_sn vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ stack of 2 into 0.45 fF in 10 ps at ss
Nf3_sdn f3_sn f3_m vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ stack of 2 into 0.45 fF in 10 ps at ss
Nf3_rst q3 rst vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum: the slave is off while rst holds clk low
* wire load
Cw_ckb ckb vss {cwire}
Cw_skip skip vss {cwire}
Cw_skip_x skip_x vss {cwire}
Cw_skip_y skip_y vss {cwire}
Cw_next next vss {cwire}
Cw_fb_n0 fb_n0 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_fb_n1 fb_n1 vss {cwire}
Cw_fb_k1 fb_k1 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_fb_n2 fb_n2 vss {cwire}
Cw_fb_k2 fb_k2 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_q1b q1b vss {cwire}
Cw_fb_n3 fb_n3 vss {cwire}
Cw_fb_p0 fb_p0 vss {cwire}
Cw_fb_u1 fb_u1 vss {cwire}
Cw_fb_u2 fb_u2 vss {cwire}
Cw_fb_u3 fb_u3 vss {cwire}
Cw_fb_u4 fb_u4 vss {cwire}
Cw_f0_sp f0_sp vss {cwire}
Cw_q0b q0b vss {cwire}
Cw_f0_sn f0_sn vss {cwire}
Cw_f1_mp f1_mp vss {cwire}
Cw_f1_m f1_m vss {cwire}
Cw_f1_mn f1_mn vss {cwire}
Cw_f1_sp f1_sp vss {cwire}
Cw_f1_sn f1_sn vss {cwire}
Cw_f2_mp f2_mp vss {cwire}
Cw_f2_m f2_m vss {cwire}
Cw_f2_mn f2_mn vss {cwire}
Cw_f2_sp f2_sp vss {cwire}
Cw_f2_sn f2_sn vss {cwire}
Cw_f3_mp f3_mp vss {cwire}
Cw_f3_m f3_m vss {cwire}
Cw_f3_mn f3_mn vss {cwire}
Cw_f3_sp f3_sp vss {cwire}
Cw_f3_sn f3_sn vss {cwire}
.ends divm
