"""Sizing, netlists, layout and views of N-path-loaded gm stages on IHP SG13G2."""
