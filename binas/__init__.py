"""Binas measurement code: waveform reading, conversion decoding and sine-fit figures."""
