* branch_cell: operating power gain of the main branch at 28 GHz into the collector load of the PA
.include branch_load.sp
xdut out in cas 0 branch
.end
