"""Baoret's phase-domain model (architecture, Model): noise integration and the oscillator's figure of
merit (noise), the specification's worked answers (worked), the loop linearised with the detector gain
(linear) and the loop stepped per reference cycle (lock)."""
