"""Layout primitives for IHP SG13G2 and the GPS front-end tile built from them."""
