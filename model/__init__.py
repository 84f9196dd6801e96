"""Baoret's phase-domain model (architecture, Model): noise integration and the oscillator's figure of
merit (noise), the specification's worked answers (worked), the loop linearised with the detector gain
(linear), the logic mirrored edge for edge (logic), the loop stepped per reference cycle with the band
search (lock), the gears from both (gears), and the mirror of the logic bench's decision traces (mirror)."""
