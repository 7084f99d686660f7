# Converter duty cycle at 65 %

The first c2c (first inverter 3 PMOS to 2 NMOS fins) gave a duty cycle of about 65 to
68 % at 4.6 to 4.8 GHz. The amplifier's output swings from about 0.27 V to vdd, so its
low level is only just below a normal inverter's trip point and the output stays high
too long.

We raised the first inverter's trip point with a 12 to 1 PMOS to NMOS ratio. The
c2c_duty run at tt (band 5, Vdiff 0, 4.79 GHz) then gave 49.8 %, against 53.0 % at 8 to 1.
