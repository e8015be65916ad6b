* ----------------------------------------------------------------------------
* .spiceinit : ngspice settings for the mirror deck
* ----------------------------------------------------------------------------

set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
