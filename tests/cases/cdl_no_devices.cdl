* a .SUBCKT with nothing in it

.SUBCKT cdl_no_devices
.ENDS
