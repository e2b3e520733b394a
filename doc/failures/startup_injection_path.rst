Start-up current lost in the input pair
=======================================

The first start-up injected current into the amplifier's load diode. With both inputs at 0 V that current flowed out through the input pair, and the core did not leave its zero state.

The start-up now pulls the gate of the second stage low, which drives out up directly.
