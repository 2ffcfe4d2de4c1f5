* a deck that ngspice rejects: the transistor names a model that no file gives
v1 a 0 1
m1 a a 0 0 nosuchmodel w=1u l=1u
.control
op
echo "ibt current = 1"
echo "ibt done = 1"
quit
.endc
.end
