* TSPC divide-by-2
.subckt div2 vdd vss clk rst q qb
* first stage, a = not s3 while clk is low
Np1a x1 s3 vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ stack of 2 into 0.29 fF in 7 ps at ss
Np1b a clk x1 vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ stack of 2 into 0.29 fF in 7 ps at ss
Nn1 a s3 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 0.29 fF in 7 ps at ss
* second stage, b precharged while clk is low, held high by reset
Np2 b clk vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 0.39 fF in 7 ps at ss
Nn2a b a y1 vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ stack of 3 into 0.39 fF in 7 ps at ss
Nn2r y1 rstb y2 vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ stack of 3 into 0.39 fF in 7 ps at ss
Nn2b y2 clk vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ stack of 3 into 0.39 fF in 7 ps at ss
* third stage, s3 = not b while clk is high
Np3 s3 b vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 0.43 fF in 7 ps at ss
Nn3a s3 clk y3 vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ stack of 2 into 0.43 fF in 7 ps at ss
Nn3b y3 b vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ stack of 2 into 0.43 fF in 7 ps at ss
* s3 keeper, off whenever a stage drives s3
Nkp1 k1 qb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum: holds s3 high while clk is low
Nkp2 s3 clk k1 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum: holds s3 high while clk is low
Nkn2 s3 qb k2 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum: holds s3 low while b is high
Nkn1 k2 b vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum: holds s3 low while b is high
* reset
Nrs s3 rst vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum: static, overrides the 1-fin keeper stack
Nrp rstb rst vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum: static
Nrn rstb rst vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum: static
* outputs
Nqbp qb s3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 0.45 fF in 7 ps at ss
Nqbn qb s3 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 0.45 fF in 7 ps at ss
Nqp q qb vdd vdd pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ 21 fins of divm clock input, 1.14 fF in 7 ps at ss
Nqn q qb vss vss nmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ 21 fins of divm clock input, 1.14 fF in 7 ps at ss
* wire load
Cw_x1 x1 vss {cwire}
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_y3 y3 vss {cwire}
Cw_k1 k1 vss {cwire}
Cw_k2 k2 vss {cwire}
Cw_rstb rstb vss {cwire}
.ends div2
