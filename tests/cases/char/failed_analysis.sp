two sources in parallel
v1 a 0 1.2
v2 a 0 1.0
r1 a 0 1k
.control
set num_threads=1
op
print v(a)
quit
.endc
.end
