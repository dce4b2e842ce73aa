"""Error and noise model of the Sukha-drive channel."""
