"""holdpll loop model"""
