"""poplna sizing, measurement, model and trim."""
