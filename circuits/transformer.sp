* ==============================================================================
* transformer.sp    Lumped model of the LNA feedback transformer
* ==============================================================================

.subckt transformer prim_a prim_b sec_a sec_b sub
+ lp=1.24n   ls=1.06n   k=0.45   q=8  fq=6.85e9
+ cwind=10f  cpsub=15f  cssub=10f

* windings
* The dotted ends are prim_a and sec_a. The series resistors set Q = q at fq.
Lprim    prim_a   prim_x   {lp}
Rprim    prim_x   prim_b   {6.2832*fq*lp/q}
Lsec     sec_a    sec_x    {ls}
Rsec     sec_x    sec_b    {6.2832*fq*ls/q}
Kwind    Lprim    Lsec     {k}

* interwinding capacitance
Cwind_a  prim_a   sec_a    {cwind}
Cwind_b  prim_b   sec_b    {cwind}

* substrate capacitance
Cpsub_a  prim_a   sub      {cpsub}
Cpsub_b  prim_b   sub      {cpsub}
Cssub_a  sec_a    sub      {cssub}
Cssub_b  sec_b    sub      {cssub}

.ends transformer
