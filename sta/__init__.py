"""The OpenSTA scripts, installed with uvdrop as the package uvdrop.sta."""
