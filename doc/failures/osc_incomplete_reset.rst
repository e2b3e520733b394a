Incomplete reset of the oscillator capacitor
============================================

During awake ticks the oscillator's capacitor discharged only to about 0.5 V. The Schmitt-trigger loop ended the reset pulse before the reset device had emptied the capacitor, so the ticks were short and uneven.

The reset device is now stronger, and a current-starved stage sets the pulse width, so the pulse outlasts the discharge at every corner.
