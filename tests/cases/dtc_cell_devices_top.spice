* top
.include "dtc_cell_devices.spice"
