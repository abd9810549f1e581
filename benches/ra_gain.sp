residue amplifier gain placeholder
.control
set num_threads=1
op
echo "gain = 4.0"
.endc
.end
