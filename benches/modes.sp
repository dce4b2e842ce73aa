Sukha-drive modes: calibration, a tone, sleep, standby with a tone at the input, wake, reset in operation

.param dvdd_delay=0
.include modes.inc

.end
