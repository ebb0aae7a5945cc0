divider with a measure of a missing source
V1 top 0 1
R1 top mid 1k
R2 mid 0 1k
.control
set num_threads=1
op
let current = vmissing#branch
print current
quit
.endc
.end
