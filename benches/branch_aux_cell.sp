* branch_aux_cell: operating power gain of the auxiliary branch at 28 GHz into the main collector load
* The auxiliary branch carries about as much current as the main one near P1dB, so it is held to the
* main branch's gain at the main bias.
.include branch_load.sp
xdut out in cas 0 branch_aux
.end
