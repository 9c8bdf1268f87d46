Ring sensitivity read while the bias settled
============================================

The first kick run of the noise budget at tt gave sensitivities that jumped between neighbouring
phases (for example 36 and 2480 s/C on N1 within 0.03 of a cycle), and its fit left 190 fs rms
against steps of about 1 ps. FB's periods before the first kick still grew by 0.5 ps over seven
periods: VBN and VBP start from the operating point of the stopped ring and settle for several
nanoseconds under the starve gates, and the cubic drift of the fit could not follow that
together with the kicks.

The kick run and the unkicked run that places the kicks now start VBN and VBP at their running
levels, the mean of the two tuning runs around the working VCTRL, with ``.ic``. The fit's
residual fell to 27 to 53 fs at the three corners and the sensitivities became smooth in phase.
