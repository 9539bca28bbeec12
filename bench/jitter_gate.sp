gate-referred noise of one device of each offset group of the ring at its bias points
* ruban.jitter adds the devices, copied from the ring, with a source on each terminal,
* and the control lines that set each bias point
.options method=trap
.control
.endc
.end
