* ibt_inv_1 at tt: supply charge of each output edge and leakage of each input state
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25
vdd vdd 0 1.8
vin a 0 pwl(0 0 1n 0 @RISEEND@ 1.8 6n 1.8 @FALLEND@ 0)
x1 a 0 0 vdd vdd y ibt_inv_1
cload y 0 @LOAD@p
.control
set num_threads=1
tran 1p 11n
meas tran qfall integ i(vdd) from=1n to=6n
meas tran qrise integ i(vdd) from=6n to=11n
echo "charge fall $&qfall"
echo "charge rise $&qrise"
alter @vin[pwl] = [ 0 0 1n 0 ]
op
echo "leak 0 $&i(vdd)"
alter @vin[pwl] = [ 0 1.8 1n 1.8 ]
op
echo "leak 1 $&i(vdd)"
quit
.endc
.end
