"""Commands above the sizers and the proofs"""
