* The kit models need the HSPICE compatibility mode, as signoff sets it.
set ngbehavior=hsa
set num_threads=1
