* ----------------------------------------------------------------------------
* ota1_fixture.inc  OTA1 with its output servo, load and CMFB stand-in
* ----------------------------------------------------------------------------
* Shared by bench/ota1_dc.sp (gain, offset and noise at the output pins,
* which hold on the extracted OTA1) and bench/ota1_devices.sp (quantities
* of named devices, which only the schematic has). vtgt sets the servo
* target; the deck trims it until vod lands on the wanted level.
.include ../spice/ota1.spice

.param vx = {0.35 + (1.5 - 2*vdd)/6}
.param cr = 50f

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd   vdd  0    {vdd}
vcmo  vcmo 0    {vref}
iref  ib   0    10u
vph1  phi1 0    0
vph2  phi2 0    0
vvx   vx   0    {vx}

* ----------------------------------------------------------------------------
* Output servo
* ----------------------------------------------------------------------------
* The differential input is vtgt - vod through a unity loop, closed at DC
* and AC alike, so vod settles close to vtgt; the control block trims vtgt
* until vod lands on the wanted level. Gain is read at the OTA's own pins
* (vod over vip - vin), so the loop does not enter it. vac sits in series
* with the input: the loop divides the OTA's noise and a signal at vac
* alike, so the noise referred to vac is the OTA's input noise.
* The tanh bounds the input at +-0.1 V with unit slope at zero: a Newton
* trial cannot drive the pair into a state the circuit never reaches.
* (A choke into a large capacitor, which opens the loop at AC, left the
* output unsettled whenever the operating point fell back to a transient
* start: design notes, 6.14.)
eod   od   0    vop  von  1
esrv  se   0    tgt  od   1
vtgt  tgt  0    0
vsrv  se   sd   0
vac   d    sd   dc 0 ac 1
bip   vip  vx   v = 0.05*tanh(10*v(d))
bin   vin  vx   v = -0.05*tanh(10*v(d))

* ----------------------------------------------------------------------------
* OTA
* ----------------------------------------------------------------------------
* Both clocks are held low, so every CMFB switch is open. The refresh
* capacitors are replaced by their continuous-time equivalent (a conductance
* fclk*Cr from each output to vcmo and from ib to cmc), which sets cmc at DC.
xota  vip  vin  vop  von  ib   vcmo phi1 phi1 phi2 0 vdd 0 ota1
bcrp  vop  vcmo i = {fclk*cr}*(v(vop) - v(xota.cmc) - v(vcmo) + v(ib))
bcrq  ib   xota.cmc i = {fclk*cr}*(v(vop) - v(xota.cmc) - v(vcmo) + v(ib))
bcrn  von  vcmo i = {fclk*cr}*(v(von) - v(xota.cmc) - v(vcmo) + v(ib))
bcrm  ib   xota.cmc i = {fclk*cr}*(v(von) - v(xota.cmc) - v(vcmo) + v(ib))
clp   vop  0    0.3p
cln   von  0    0.3p

* The plates of the refresh capacitors and the switch internals float
* between open switches; 1 TOhm from every node to ground (gshunt) gives them
* a DC value and lets the operating point converge at every corner.
.option gshunt=1e-12
