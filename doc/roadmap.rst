Later release
=============

These parts belong to the release after the five cells, four corners and the
statistical corners. They are kept here rather than in ``signoff/pending``,
because a pending row blocks every release and these rows could not clear
before the first one.

==================================  ==============================================================
Part                                Content
==================================  ==============================================================
recovery and removal                ``recovery_rising`` and ``removal_rising`` of RESET_B against CLK for dfrtp_2
minimum pulse width                 ``min_pulse_width`` of CLK and GATE, which limits the timed paths' periods at a 0.05 ns clock (doc/method.rst)
LVF                                 sigma tables (``ocv_sigma_*``) for the constraint and delay arcs
ihp-sg13g2 sequential cells         the same method on the ihp-sg13g2 kit's flip-flops and latches
==================================  ==============================================================

``vicorner pending`` prints this list after the pending rows.
