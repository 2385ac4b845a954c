# ------------------------------------------------------------------------------
# __init__.py
# pickmixbias package
# ------------------------------------------------------------------------------
"""pickmixbias: equation-based sizing of an npn13G2 transconductance downconversion mixer on IHP SG13G2."""

__version__ = "0.1.0"
