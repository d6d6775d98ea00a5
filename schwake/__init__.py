"""schwake, a duty-cycled 3.1 to 4.8 GHz LNA on IHP SG13G2."""
