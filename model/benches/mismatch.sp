ROVAL model: gate-voltage spread of the matched devices
.include $MISMATCH_HEADER
.options reltol=1e-4

* Each device is diode-connected at its own current, and every copy is its own instance so
* that it gets its own draw. The driver types the copies out below.
$COPIES

.control
set num_threads=1
op
$PRINTS
.endc
.end
