* ----------------------------------------------------------------------------
* hold.spice : FD and photodiode holds of row 0, and the injection
* ----------------------------------------------------------------------------

* The FD of row 0 is tied to VHOLD through a noiseless inductor of 1e10 H, a
* DC short and an open circuit across the band, behind a switch that the
* deck's source hold_on opens in every transient (architecture, section 2).
* The photodiode is held the same way at its barrier, behind pd_hold_on, as
* a pixel is after the transfer of a dark frame: left to its leakage it
* sinks to 0 V, where the off TX adds its noise to the FD.
* Each switch is a behavioural current of 1 S times its control, so it adds
* no noise. ngspice's sw element took its open state into .noise after a
* transient, and its 1e14 Ohm then put its thermal current into the
* floating FD: 0.30 uV/rtHz of the 0.36 at the column at 1 kHz, tt_27
* (Analytic noise model, section 4).
VHOLD    fd_level       0              dc 1.0
BHOLD    fd_level       hold_switched  i = v(hold_on) * (v(fd_level) - v(hold_switched))
LHOLD    hold_switched  xdut.xp0.fd    1e10
VPDHOLD  pd_level       0              dc 0.7
BPDHOLD  pd_level       pd_switched    i = v(pd_hold_on) * (v(pd_level) - v(pd_switched))
LPDHOLD  pd_switched    xdut.xp0.pd    1e10

* 1 A of ac current into the floating FD, and none at DC
IINJ     0    xdut.xp0.fd    dc 0 ac 1
