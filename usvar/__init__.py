"""Ratio synthesis and measurement code for the Usvar bandpass biquad."""
