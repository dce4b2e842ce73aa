Sukha-drive modes with the logic supply 5 us behind vdd at power-up

.param dvdd_delay=5u
.include modes.inc

.end
