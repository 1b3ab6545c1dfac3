"""SWALE: 3.3 V thick-oxide standard cells for IHP SG13G2."""
