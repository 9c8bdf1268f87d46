Assembling the loop
===================

The loop was put together on transistors block by block, not on behavioural blocks first. The
ring and band DAC were run free in the whole top, then the injection counter and retime were
added with injection from a reference placed in the window, and then the detector and pump
closed the integral path. No behavioural stand-in was simulated at any step. The real-number
model of the loop comes later and will be compared with the transistor top by the compare bench.

Two measurements of the lock bench had to change on the way. Pairing each reference edge with
the nearest FB edge fails when the reference is late, because the mux then holds the ring inside
its window for up to 2 ns, and when it is early, because the reference has risen before the
window opens. The detector error is now taken per window: the first FB rise after SEL rises,
against the reference rise nearest to SEL's rise.
