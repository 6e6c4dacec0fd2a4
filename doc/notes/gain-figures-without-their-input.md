# Gain figures stated without their input

Two gain statements in the README left out an input that they depend on.

## VREF level

The README gave V_DAC = 50 mV but not the VREF that sets it. The modulator testbench and the plan use 0.5 V. The FB1 current and the FB2 charge both follow VREF, so the gain scales as 1/VREF, and a user who applied VDD/2 = 0.6 V would see the untrimmed gain fall by about a sixth. A development run of the whole macro on the schematic at tt, +20 mV, code 32 and the shunt's low end at 10 mV read -15.6% at 0.6 V, against -0.5% at 0.5 V, which is outside the specification's 15% before trim. The deck of that run is not committed.

The README now gives V_DAC = 50 mV at VREF = 0.5 V, and its timing section states the VREF that the testbench supplies.

## Crossed-corner gain bound

The README said that the modulator's untrimmed gain stays within -6.8% at the crossed corners. The crossed runs use +20 mV with the shunt's low end at 10 mV only. Development runs of the modulator testbench on the schematic at -20 mV with the same low end (INP at -10 mV, common mode 0 V) read -10.6% with ff devices at 1.14 V and 85 C and bcs passives, -10.3% at -40 mV full scale at the same crossing, and -8.0% at ff_hot itself. Their decks are not committed. The gain falls at fast, hot corners when the common mode reaches 0 V, as the design note on the gain drift at 85 C describes. The specification's 15% row at +20 mV still holds at every corner, so no limit is missed, but a fuel gauge uses both signs.

The README now states the bound at +20 mV and says that at -20 mV the gain falls further at fast, hot corners.
