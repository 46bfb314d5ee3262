* startup_worst.inc on pairs of known figures
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
op
@VECTORS@
.include $ROOT/benches/startup_worst.inc
.endc
.end
