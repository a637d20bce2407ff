"""Hand analysis of the LNA: the noise equations, the bipolar noise model and the sizing."""
