"""atrium-pipe measurement and trim code."""
