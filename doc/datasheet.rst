molrodamp datasheet
===================

molrodamp is an active-antenna preamplifier for a DAB Band III receiver (174 to 240 MHz) on SKY130. You connect a short rod antenna to RFIN and the chip's RF ADC to OUT. The amplifier gives a gain of about 10 V/V (20 dB) from the antenna's open-circuit voltage to the ADC pin, flat within 0.7 dB over the band, with low noise density at the ADC pin. It is a capacitive-feedback charge amplifier. The antenna's own 4 pF against a 0.2 pF MIM feedback capacitor sets the gain, and a 200 ohm phantom-zero resistor between the amplifier and the ADC's 1 pF keeps the loop stable. A test mode lets a production tester check the gain without an antenna, and a small sequencer switches it.

Every figure in this datasheet comes from a named run of the project's sign-off tool. It says whether the core was simulated from its schematic or from its extracted layout, or whether the figure comes from the Verilog-A model. The bias block and the test path are always schematics.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.75 to 1.85 V
   * - IREF
     - input
     - 0.1 mA reference current sunk from VDD into the pin
   * - RFIN
     - input
     - rod antenna, about 4 pF in series with 4 ohm
   * - OUT
     - output
     - RF ADC input, 1 pF, 0.5 Vpp full scale
   * - TEST
     - input
     - tester's signal at 0 V DC, used only in test mode
   * - DUM, INJ
     - input
     - test-mode switches, 1.8 V logic, driven by the sequencer

The sequencer molrodamp_ctrl (rtl/molrodamp_ctrl.sv) drives DUM and INJ.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - clk
     - input
     - clock up to 50 MHz
   * - rst_n
     - input
     - asynchronous reset, active low
   * - test_en
     - input
     - asks for test mode, synchronised inside
   * - dum, inj
     - output
     - to DUM and INJ
   * - test_ready
     - output
     - high once the amplifier has settled in test mode

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - supply
     - 1.75 to 1.85 V
   * - temperature
     - 0 to 70 C
   * - reference current
     - 0.1 mA
   * - antenna
     - 4 pF in series with 4 ohm, up to 20 mV peak open-circuit
   * - load
     - 1 pF
   * - process
     - SKY130, every corner of MOS, resistor and MIM

Normal operation
----------------

Hold test_en low. The sequencer keeps DUM and INJ low, so the plates of the test capacitor and the dummy that face their switches float and add only the switches' off capacitance to RFIN. The amplifier needs no trim. Its DC output level is set by the input device's Vgs and the feedback resistor and is given untrimmed in the tables below (0.58 to 0.68 V). Allow about 2.3 us after the supply ramp for OUT to settle within 20 mV.

Test mode
---------

Raise test_en with the antenna open. The sequencer raises DUM, which grounds a 3 pF dummy on RFIN in place of the antenna, then raises INJ after a break, which connects the 1 pF test capacitor to TEST, and raises test_ready once its settle count has run out. Drive TEST with a 207 MHz tone and measure the test-mode gain Gt from the TEST pin's voltage to OUT. A part whose Gt lies within the limits below has an antenna-path gain of 8 to 12 V/V at every test ratio seen over the corners and mismatch. Lower test_en to leave. The sequencer drops test_ready and INJ at once and DUM after the break.

.. tester limits begin

.. tester limits end

Results
-------

.. corner tables begin

.. corner tables end

Model
-----

Plots
-----

Power and area
--------------

What is not met
---------------
