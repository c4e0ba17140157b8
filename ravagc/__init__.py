"""ravagc measurement and post-processing package."""
