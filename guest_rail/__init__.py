"""Guest-rail measurements and model"""
