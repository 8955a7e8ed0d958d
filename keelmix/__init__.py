"""keelmix measurement and production trim code."""
