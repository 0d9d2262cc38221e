"""Ratio synthesis, capacitor sizing, the z-domain model and the block simulations that feed it."""
