"""poplna sizing, measurement and bench figures."""
