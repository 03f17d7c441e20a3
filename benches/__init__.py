"""holdpll benches"""
