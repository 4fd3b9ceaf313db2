* settings: sourced from a bench's control block so that ngspice reads its behaviour settings again
.control
.endc
.end
