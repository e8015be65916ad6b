* ----------------------------------------------------------------------------
* .spiceinit : ngspice settings for the sizing decks
* ----------------------------------------------------------------------------

set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
