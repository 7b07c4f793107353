* ----------------------------------------------------------------------------
* package.spice      Bond wires, output pads and antenna of the test fixture
* ----------------------------------------------------------------------------
* Locked. These parts stay outside the drawn core and are placed by the
* testbenches, never by a cell of the IP.

* ============================================================================
* Bond wire: 5.8 nH, Q 30 at 4.5 GHz, 242 fF split over both ends
* ============================================================================
.subckt bondwire a b
ca   a  0  121f
lw   a  m  5.8n
rw   m  b  5.5
cb   b  0  121f
.ends bondwire

* ============================================================================
* Output pad
* ============================================================================
.subckt pad a
cp   a  0  50f
.ends pad

* ============================================================================
* Antenna: 100 ohm differential, floating
* ============================================================================
.subckt antenna a b
ra   a  b  100
.ends antenna
