# Bias start-up pull-up drew 7.5 uA

The first start-up circuit pulled its sense node up through a stack of four one-fin PMOS
devices whose gates sat on pd. In the first operating-point run at tt it kept 7.5 uA
flowing through the start-up sense device once the core was running, more than the core
itself. A PMOS stack with its gates at ground is not weak in this kit.

We now gate the two pull-up devices from the NMOS core node (n1) behind one enable device
on pd. At start-up n1 is at ground and the pull-up is fully on. Once the core runs, n1
sits near 0.38 V and the pull-up carries 0.6 uA at tt. A supply ramp from zero at ss
still starts the core.
