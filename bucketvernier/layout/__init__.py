"""Layout generators, run inside KLayout with the kit's PCells."""
