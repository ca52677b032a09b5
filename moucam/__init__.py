"""moucam Python model"""
