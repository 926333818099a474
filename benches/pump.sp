jurachirp pump bench: up/down mismatch of both cp_tdc pumps with their outputs at 0.6 V
.include cp_fixture.spice

.control
shell sh $ROOT/benches/cpu_minutes.sh
.endc
.end
