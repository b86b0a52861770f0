"""Vernier TDC sizing and cell generation for IHP SG13G2."""
