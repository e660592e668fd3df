"""apd_lna bench measurements"""
