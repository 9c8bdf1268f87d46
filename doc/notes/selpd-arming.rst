Arming the detector flip-flops
==============================

Each flip-flop is clocked by REF (or FB) AND SEL. When SEL rises while REF is already high, a flop
that is held in reset while SEL is low has no low clock phase after the reset is released, so a
plain TSPC or master-slave flop with D tied high never sets. We split the flop: an arming latch
that is armed whenever its clock is low and cleared only by the reset pulse,
and an output stage whose set term dominates its reset. SEL low resets only the output stage, so
the flop stays armed through the idle time and SEL's rise sets UP at once. Every node is driven
while SEL is low, and the dynamic nodes of the first TSPC draft (which leak about 13 nA a fin at
ss 125 C) are gone.
