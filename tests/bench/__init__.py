"""An independent bench for the tests: its own ngspice deck and its own measurement (numpy on the
waveforms), sharing no code with asyield.characterise. Used only by tests."""
