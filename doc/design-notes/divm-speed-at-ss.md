# divm: RVT counter fails at 6 GHz at ss

With RVT devices, divider_ratio at ss worked at a 10 GHz clock (divm at 5 GHz) but gave a
wrong period (583 ps for both m = 3 and m = 7) at 12 GHz. The plan asks for 5 GHz at ss,
so the margin was under 20 %.

Every divm node is static (the flops have clocked keepers), so leakage does not matter
here and we moved divm to LVT. It now divides correctly at a 12 GHz clock at ss, with
the same 150 devices.
