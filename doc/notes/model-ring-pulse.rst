Ring model carried a second edge after a short mux pulse
========================================================

The first line model passed every edge at the mux's selected input to FB half a period later.
In the plan sweep at N = 18 and 250 MHz, with the reference released at some phases, REF fell
inside a window that had opened with REF already high. The selected input then rose at SEL's
rise, fell with REF and rose again when SEL closed, and the model sent all three edges round the
ring. From then on the ring carried three transitions, select windows came every 17 and 19 FB
periods, the window assertion fired over 600 times a run and some runs did not lock. A starved
ring swallows a pulse that is narrower than its stages can pass, so the transistors would not
keep it.

The line now passes a change at the mux only once it has stood for PULSE_MIN_PERIODS (0.2) of a
period, which is two stage delays of the five-stage ring and shorter than any pulse that the
ring carries in normal running. The divider takes its edges after this filter and takes the
filter's delay off its window timing. All 396 plan runs at tt, ss and ff with the hand-entered
sets then locked with no assertion (development runs with ``model/plan_tb.sv`` in Verilator).
