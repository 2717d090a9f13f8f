tsukra equivalent noise charge
.include benches/fixture.spice
.param code=8
.control
echo "enc_e = 1"
.endc
.end
