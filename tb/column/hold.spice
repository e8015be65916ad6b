* ----------------------------------------------------------------------------
* hold.spice : FD and photodiode holds of row 0, and the injection
* ----------------------------------------------------------------------------

* The FD of row 0 is tied to VHOLD through a noiseless inductor of 1e10 H, a
* DC short and an open circuit across the band, behind a switch that the
* deck's source hold_on opens in every transient (architecture, section 2).
* The photodiode is held the same way at its barrier, behind pd_hold_on, as
* a pixel is after the transfer of a dark frame: left to its leakage it
* sinks to 0 V, where the off TX adds its noise to the FD.
VHOLD    fd_level       0              dc 1.0
SHOLD    fd_level       hold_switched  hold_on     0  hold_switch
LHOLD    hold_switched  xdut.xp0.fd    1e10
VPDHOLD  pd_level       0              dc 0.7
SPDHOLD  pd_level       pd_switched    pd_hold_on  0  hold_switch
LPDHOLD  pd_switched    xdut.xp0.pd    1e10
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e14

* 1 A of ac current into the floating FD, and none at DC
IINJ     0    xdut.xp0.fd    dc 0 ac 1
