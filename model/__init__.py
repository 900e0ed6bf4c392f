"""Python model of the receptor loop."""
